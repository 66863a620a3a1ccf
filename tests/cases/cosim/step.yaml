# A 32-clock stimulus of the model-vs-transistor comparison (brief invariant), written by
# `python -m sdm.openloop --write`; tests/test_openloop.py checks it against a fresh run.
name: step
amplitude_v: 0.14926913094589797
omega_rad_per_clock: 0.03413107253045552
phase_rad: -2.7488935718910668
codes: [4, 12, 0, 12, 1, 12, 0, 11, 1, 11, 0, 12, 0, 11, 0, 10, 0, 12, 0, 10, 0, 10, 0, 10, 0, 11, 0,
  9, 0, 10, 0, 10]
code_before: 6
source: 'sdm.openloop.stimuli: the ideal model (loop.build(0.5)) in closed loop at the tone fixture (-10.5
  dBFS, 89 cycles in 16384), DAC1 codes of clocks 1024..1055; step_codes(h = 3): the DAC swings across
  its range, x1 within 0.3 V'
