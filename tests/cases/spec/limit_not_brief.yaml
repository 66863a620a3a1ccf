# Malformed on purpose: the limit (6 mA) differs from the brief's figure (5 mA).
block: case_limit_not_brief
parameters:
  - {id: idd, description: supply current, unit: mA, max: 6, brief: "<= 5 mA", condition: quiescent, status: binding, views: [schematic]}
