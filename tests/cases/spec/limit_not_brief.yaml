# Malformed on purpose: the limit differs from the brief's figure and there is no revision.
block: case_limit_not_brief
parameters:
  - {id: idd, description: supply current, unit: mA, max: 6, brief: "<= 5 mA", condition: quiescent, status: binding, views: [schematic]}
