# A 32-clock stimulus of the model-vs-transistor comparison (brief invariant), written by
# `python -m sdm.openloop --write`; tests/test_openloop.py checks it against a fresh run.
name: dac
amplitude_v: 0.0
omega_rad_per_clock: 0.03413107253045552
phase_rad: -2.7488935718910668
codes: [3, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0, 15, 0,
  15, 0, 15, 0, 15]
code_before: 8
source: 'sdm.openloop.stimuli: no input; step_codes(h = 4) about the codes 7, 8, 7, ... (zero mean): the
  DAC path alone, x1 within 0.3 V'
