# Malformed on purpose: `maximum` is not a key (the limit keys are min and max).
block: case_unknown_key
parameters:
  - {id: idd, description: supply current, unit: mA, maximum: 5, brief: "<= 5 mA", condition: quiescent, status: binding, views: [schematic]}
