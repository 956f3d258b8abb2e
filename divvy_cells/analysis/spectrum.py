import math

import numpy as np

DC_BINS = 2


class SpectrumError(ValueError):
    pass


def band_bins(length, osr):
    if length <= 0 or osr <= 0 or length % (2 * osr):
        raise SpectrumError(f"a record of {length} samples does not split into bands of oversampling ratio {osr}")
    return length // (2 * osr)


def _power(samples):
    """Power spectrum of a record through a periodic Hann window."""
    data = np.asarray(samples, dtype=float)
    if data.ndim != 1 or data.size == 0:
        raise SpectrumError("the record is empty or not one-dimensional")
    if not np.all(np.isfinite(data)):
        raise SpectrumError("the record holds a value that is not a finite number")
    window = np.hanning(data.size + 1)[:-1]
    return data.size, np.abs(np.fft.rfft(data * window)) ** 2


def _check_tone(tone_bin, band):
    if tone_bin - 1 < DC_BINS or tone_bin + 1 > band:
        raise SpectrumError(f"tone bin {tone_bin} must lie between {DC_BINS + 1} and {band - 1}")
    if any(tone_bin % p == 0 for p in range(2, math.isqrt(tone_bin) + 1)):
        raise SpectrumError(f"tone bin {tone_bin} is not a prime")


def sqnr_db(samples, tone_bin, osr):
    """In-band SQNR of a coherent record through a Hann window.

    The window spreads the tone over its bin and the two beside it, and leaks the DC level into
    bins 0 and 1, so those five bins are kept out of the noise.
    """
    length, power = _power(samples)
    band = band_bins(length, osr)
    _check_tone(tone_bin, band)
    signal_bins = (tone_bin - 1, tone_bin, tone_bin + 1)
    signal = sum(power[b] for b in signal_bins)
    noise = sum(power[b] for b in range(DC_BINS, band + 1) if b not in signal_bins)
    if noise <= 0:
        raise SpectrumError("no noise in band, so the ratio is undecided")
    return 10 * math.log10(signal / noise)


def tone_gain_db(samples, tone_bin, amplitude):
    """The tone's amplitude in the record against the input amplitude, in dB."""
    if amplitude <= 0:
        raise SpectrumError("the input amplitude must be positive")
    length, power = _power(samples)
    _check_tone(tone_bin, len(power) - 1)
    signal = sum(power[b] for b in (tone_bin - 1, tone_bin, tone_bin + 1))
    # a periodic Hann window keeps 3/8 of a bin-centred tone's power in its three bins
    measured = math.sqrt(signal / 0.375) * 2 / length
    return 20 * math.log10(measured / amplitude)
