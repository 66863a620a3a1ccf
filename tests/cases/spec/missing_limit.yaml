# Malformed on purpose: row `gain` has no min or max.
block: case_missing_limit
parameters:
  - {id: gain, description: DC gain, unit: dB, brief: ">= 60 dB", condition: dc, status: binding, views: [schematic]}
