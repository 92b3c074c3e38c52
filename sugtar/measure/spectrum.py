# =============================================================================
# spectrum.py : SFDR and SINAD of coherently sampled tones
# =============================================================================

import numpy as np

from . import MeasureError


def power_spectrum(samples):
    """One-sided power of each bin, DC at bin 0, no window (coherent sampling)."""
    samples = np.asarray(samples, dtype=float)
    if samples.ndim != 1 or len(samples) < 8:
        raise MeasureError(f"{samples.size} samples are too few for a spectrum")
    spectrum = np.fft.rfft(samples - np.mean(samples))
    return np.abs(spectrum) ** 2


def tone_bin(power):
    return int(np.argmax(power[1:]) + 1)


def sfdr_db(samples, tone=None):
    """Tone power over the largest other bin, DC excluded."""
    power = power_spectrum(samples)
    tone = tone_bin(power) if tone is None else tone
    if not 0 < tone < len(power):
        raise MeasureError(f"tone bin {tone} lies outside the spectrum")
    spurs = np.delete(power[1:], tone - 1)
    largest = np.max(spurs)
    if largest <= 0:
        raise MeasureError("the spectrum holds no spur, so SFDR is unbounded")
    if power[tone] < largest:
        raise MeasureError(f"bin {tone} is not the largest: no tone to measure")
    return 10 * np.log10(power[tone] / largest)


def sinad_db(samples, tone=None):
    power = power_spectrum(samples)
    tone = tone_bin(power) if tone is None else tone
    rest = np.sum(power[1:]) - power[tone]
    if rest <= 0:
        raise MeasureError("no noise or distortion in the record")
    return 10 * np.log10(power[tone] / rest)


def enob_bits(samples, tone=None):
    return (sinad_db(samples, tone) - 1.76) / 6.02
