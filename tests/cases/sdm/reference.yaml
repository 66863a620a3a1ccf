# Frozen reference numbers of the behavioural model (sdm), written once from the model at the
# commit that added it; tests/test_sdm_*.py hold the model to them with the tolerances their
# docstrings give. Regenerate only for a deliberate change of the loop, and say so in the commit.
tau_0.5:
  synthesised_uA_per_V:
    kff0: 221.753425
    kff1: 363.783921
    kff2: 275.080714
    kff3: 22.0964517
    kd1: 133.112907
    kg5: 357.051942
    kff5: 167.580496
    kd2: 105.436657
  ge: 2.0
  h1:
  - 0.0
  - 7.13960872772
  - -5.1438903085
  - -15.0351211156
  - 26.9058546902
  - -16.7314790981
  - 3.72183461605
  h2:
  - 3.04369117589
  - -10.5585774422
  - 15.1161916462
  - -11.1281680334
  - 4.31661489897
  - -0.789752245509
  sqnr_tone_db: 69.57
tau_1:
  synthesised_uA_per_V:
    kff0: 221.753425
    kff1: 453.05132
    kff2: 270.987121
    kff3: -67.1709478
    kd1: 303.333205
    kg5: 416.773835
    kff5: 146.564574
    kd2: 231.532194
  ge: 1.0
  h1:
  - 0.0
  - 0.0
  - 34.0449760308
  - -95.3377577838
  - 107.500263436
  - -57.2650805041
  - 11.9144063329
  h2:
  - 6.96025329544
  - -24.1451478452
  - 34.5674106339
  - -25.4476764397
  - 9.87115030385
  - -1.8059899483
  sqnr_tone_db: 62.683
ntf_zeros_mhz:
  stage1:
  - 0.0
  - 9.263
  stage2:
  - 5.48
codes_sha256:
  h: 64db1e5b8cb1f61571285a1e07763b59cc547c8431f6f890a54023cc6b72afb0
  tau: 0.5
  dbfs: -10.5
  nsamp: 65536
  mismatch: 0.006
  dwa: true
  seed: 1
  note: 'int8 codes, row-major (n, stage): stage 1 and stage 2 interleaved'
