# names a device the schematic does not have (M9A): check() must say so
tolerance: {c_rel: 0.05, r_rel: 0.05, r_abs_ohm: 0.5}
pairs:
  source:
    sa: [{from: M9A.s, to: RA.r0}]
    sb: [{from: M1B.s, to: RB.r0}]
