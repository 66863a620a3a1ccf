# Malformed on purpose: status is neither binding nor stretch.
block: case_bad_status
parameters:
  - {id: gain, description: DC gain, unit: dB, min: 60, brief: ">= 60 dB", condition: dc, status: must, views: [schematic]}
