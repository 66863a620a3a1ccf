# Malformed on purpose: a figure of record may not reuse the id of a row.
block: case_record_reuses_row_id
parameters:
  - {id: idd, description: supply current, unit: mA, max: 5, brief: "<= 5 mA", condition: quiescent, status: binding, views: [schematic]}
record:
  - {id: idd, unit: mA, description: supply current again}
