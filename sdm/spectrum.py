"""Coherent FFT figures: SQNR of a record, and its linear-model prediction from the NTF.

A coherent record holds a whole (prime) number of tone cycles. The record is windowed with the
periodic Hann window all the same: shaped noise is ~70 dB stronger out of band than in band,
and a rectangular window's sidelobes (the record's edges) would carry it into the band (seen:
the in-band noise 4000x the linear model's). With Hann and a coherent tone, the tone is exactly
three bins (k-1, k, k+1) and a white noise's power per bin is scaled like the tone's, so
SQNR = P(tone bins) / P(noise bins) needs no correction (Schreier's calculateSNR). In-band
noise is every bin from 2 (DC reaches bins 0 and 1) to the band edge floor(B N / fs) but the
tone's. The linear model puts a
white error of variance D^2/12 (D: quantizer step) through the noise transfer to the output,
so the in-band noise power is (D^2/12) (1/pi) int_0^{w_B} |NTF(e^jw)|^2 dw (Schreier & Temes
2005, eq. 4.3 generalised), against a signal power a^2/2.
"""
from dataclasses import dataclass

import numpy as np


@dataclass(frozen=True)
class Tone:
    fs_hz: float
    band_hz: float
    n_fft: int
    cycles: int
    settle: int
    full_scale_v: float

    @property
    def omega(self):
        return 2 * np.pi * self.cycles / self.n_fft

    @property
    def band_bin(self):
        return int(np.floor(self.band_hz * self.n_fft / self.fs_hz))

    @property
    def f_hz(self):
        return self.cycles * self.fs_hz / self.n_fft


def tone_from_fixture(doc):
    """The behavioural section of tests/fixtures/test_tone.yaml as a Tone (and its dBFS)."""
    b = doc["behavioural"]
    t = Tone(float(b["fs_hz"]), float(b["bandwidth_hz"]), int(b["n_fft"]), int(b["cycles"]),
             int(b["settle_samples"]), float(b["full_scale_v"]))
    return t, float(b["amplitude_dbfs"])


def sqnr(out, tone):
    """(SQNR dB, bin powers) of the Hann-windowed record out[settle : settle + n_fft]."""
    rec = np.asarray(out)[tone.settle: tone.settle + tone.n_fft]
    if len(rec) < tone.n_fft:
        raise ValueError(f"record of {len(rec)} samples after settling: need {tone.n_fft}")
    n = tone.n_fft
    win = 0.5 * (1 - np.cos(2 * np.pi * np.arange(n) / n))
    p = np.abs(np.fft.rfft(rec * win)) ** 2
    sig = np.arange(tone.cycles - 1, tone.cycles + 2)
    band = np.arange(2, tone.band_bin + 1)
    noise = p[np.setdiff1d(band, sig)].sum()
    return 10 * np.log10(p[sig].sum() / noise), p


def predicted(noise_fir, tone, amplitude_v, step_v, grid=20000):
    """Linear-model SQNR (dB) for an error of step_v^2/12 through the FIR ``noise_fir``."""
    w = np.linspace(0, 2 * np.pi * tone.band_hz / tone.fs_hz, grid)
    h = np.polyval(np.asarray(noise_fir)[::-1], np.exp(-1j * w))
    pn = step_v ** 2 / 12 * np.trapezoid(np.abs(h) ** 2, w) / np.pi
    return 10 * np.log10(amplitude_v ** 2 / 2 / pn)
