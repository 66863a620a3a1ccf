"""Coherent single-tone distortion from a transient waveform."""
import numpy as np


def harmonic_dbc(t, y, f0, periods_record, samples_per_period=1024, order=3):
    """Return the ``order``-th harmonic of ``y`` relative to the fundamental, in dBc.

    The record is the last ``periods_record`` whole periods of the tone ``f0`` (coherent: a
    whole number of cycles, so the FFT needs no window). The simulator's time points are
    resampled onto a uniform grid of ``samples_per_period`` points a period first.
    """
    t = np.asarray(t, float)
    y = np.asarray(y, float)
    n = periods_record * samples_per_period
    t_end = t[-1]
    t0 = t_end - periods_record / f0
    if t0 < t[0] - 1e-15:
        raise ValueError(f"waveform holds {(t_end - t[0]) * f0:.2f} periods, "
                         f"fewer than the {periods_record} the record needs")
    grid = t0 + np.arange(n) / (samples_per_period * f0)
    spec = np.abs(np.fft.rfft(np.interp(grid, t, y)))
    fund = spec[periods_record]
    harm = spec[order * periods_record]
    return 20 * np.log10(max(harm, 1e-30) / fund)
