# pairs of tests/cases/pairs/dp.spice; the block's tolerance (blocks/gmc_int/pairs.yaml)
tolerance: {c_rel: 0.05, r_rel: 0.05, r_abs_ohm: 0.5}
pairs:
  input:
    inp: [{from: inp, to: M1A.g}]
    inn: [{from: inn, to: M1B.g}]
  source:
    sa: [{from: M1A.s, to: RA.r0}]
    sb: [{from: M1B.s, to: RB.r0}]
