# Frozen reference: Table I (seed paper, "A 12-bit@40MS/s Gm-C Cascade 3-2 Continuous-Time Sigma-Delta Modulator") rescaled from 240 MHz to 120 MHz by k/(C*fs) kept.
# Worked out from the rule, not by the code under test: every C doubles (Cu 3.65 pF -> 7.30 pF), every k unchanged.
# Compared in tests/test_coeffs.py with rtol 1e-9 and atol 1e-6 (pF or uA/V).
fs_hz: 120.0e+6
caps_pF: {C1: 7.30, C2: 7.30, C3: 7.30, C4: 14.60, C5: 14.60}
k_uA_per_V:
  kin1: 852
  kfb1: 730
  kff0: 380
  kff1: 760
  kff2: 380
  kff3: 950
  kg1: 570
  kg2: 950
  kg3: 190
  kg4: 1330
  kg5: 570
  kin2: 950
  kfb2: 1140
  kr1: 190
  kr2: 190
