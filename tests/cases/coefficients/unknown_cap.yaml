# Malformed on purpose (tests/test_coeffs.py): kg4 loads a cap that does not exist

fs_hz: 240.0e+6          # paper's clock
target:
  fs_hz: 120.0e+6        # kiln-sigma clock (brief)
  band_hz: 10.0e+6       # OSR 6
Cu_pF: 3.65
ku_uA_per_V: 190

caps:                    # multiples of Cu
  C1: 1
  C2: 1
  C3: 1
  C4: 2
  C5: 2

coefficients:
  kin1: {uA_per_V: 852, cap: C1}
  kfb1: {uA_per_V: 730, cap: C1}
  kff0: {ku: 2, cap: C3, ambiguous: true}
  kff1: {ku: 4, cap: C3, ambiguous: true}
  kff2: {ku: 2, cap: C3, ambiguous: true}
  kff3: {ku: 5, cap: C3, ambiguous: true}
  kg1:  {ku: 3, cap: C2}
  kg2:  {ku: 5, cap: C3}
  kg3:  {ku: 1, cap: C4, ambiguous: true}
  kg4:  {ku: 7, cap: C6}
  kg5:  {ku: 3, cap: C5, ambiguous: true}
  kin2: {ku: 5, cap: C4}
  kfb2: {ku: 6, cap: C4}
  kr1:  {ku: 1, cap: C2}
  kr2:  {ku: 1, cap: C4}
