"""kiln-sigma behavioural model: the cascade 3-2 continuous-time sigma-delta modulator.

The seed paper, cited by its tables and figures below: "A 12-bit@40MS/s Gm-C Cascade 3-2 Continuous-Time Sigma-Delta Modulator".

A package of its own beside ``kiln/`` (the sign-off flow). Modules, one job each:

- ``loop``      the CT state equations of both stages from Table I (``kiln.coeffs``), the NTF
                targets and the synthesis of the feed-forward and excess-loop-delay branches
- ``discrete``  exact discretisation for NRZ DACs with excess loop delay (matrix exponential)
- ``engine``    the sample loop: 4-bit flash quantizers, 15-element DACs with mismatch and DWA;
                a plain per-sample reference and a compiled (numba) twin, bit-identical
- ``cancel``    digital cancellation filters derived from the discretised loop
- ``spectrum``  coherent FFT, SQNR, the linear-model prediction from the NTF
- ``frontend``  the front-end integrator's gm, DC gain and HD3 read from the ngspice JSON
- ``report``    ``make model``: NTF zeros, peak SQNR, the test tone, FFT plot, sensitivity
- ``bench``     ``make bench``: samples/s against pydsm's simulateDSM
"""
