# Malformed on purpose: a gmc_int spec that drops the brief's rows.
block: gmc_int
parameters:
  - {id: gm, description: transconductance, unit: uA/V, min: 809.4, max: 894.6, brief: "852 uA/V +-5%", condition: tuned, status: binding, views: [schematic, extracted]}
