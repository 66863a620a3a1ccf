# Malformed on purpose: a figure of record carries no limit (it is printed, never judged).
block: case_record_with_limit
parameters:
  - {id: idd, description: supply current, unit: mA, max: 5, brief: "<= 5 mA", condition: quiescent, status: binding, views: [schematic]}
record:
  - {id: code, unit: "-", description: tune code, max: 31}
