# Malformed on purpose: a limit eased by a `revised` entry (noise 20 -> 40 nV/rtHz, a factor of
# 2, the form the spec once carried). A limit never changes: the checker refuses the key.
block: case_revised_limit
parameters:
  - id: noise
    description: Input-referred voltage noise density
    unit: nV/rtHz
    max: 40
    brief: "<= 20 nV/rtHz"
    condition: at 1 MHz
    status: binding
    views: [schematic, extracted]
    revised: {limit: {max: 40}, reason: hand analysis}
