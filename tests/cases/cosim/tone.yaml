# A 32-clock stimulus of the model-vs-transistor comparison (brief invariant), written by
# `python -m sdm.openloop --write`; tests/test_openloop.py checks it against a fresh run.
name: tone
amplitude_v: 0.14926913094589797
omega_rad_per_clock: 0.03413107253045552
phase_rad: -2.7488935718910668
codes: [7, 6, 6, 6, 7, 6, 6, 5, 7, 5, 6, 6, 5, 6, 5, 5, 6, 6, 4, 6, 5, 5, 5, 5, 5, 6, 4, 5, 5, 5, 5, 5]
code_before: 6
source: 'sdm.openloop.stimuli: the ideal model (loop.build(0.5)) in closed loop at the tone fixture (-10.5
  dBFS, 89 cycles in 16384), DAC1 codes of clocks 1024..1055'
