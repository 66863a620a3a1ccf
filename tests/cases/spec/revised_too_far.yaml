# Malformed on purpose: a revision of 60 dB -> 50 dB is beyond the brief's 6 dB allowance.
block: case_revised_too_far
parameters:
  - id: dc_gain
    description: DC gain
    unit: dB
    min: 50
    brief: ">= 60 dB"
    condition: dc
    status: binding
    views: [schematic, extracted]
    revised: {limit: {min: 50}, reason: hand analysis says 50 dB}
  - id: idd
    description: supply current
    unit: mA
    max: 12
    brief: "<= 5 mA"
    condition: quiescent
    status: binding
    views: [schematic]
    revised: {limit: {max: 12}, reason: hand analysis}
