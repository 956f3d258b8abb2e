import math

import numpy as np
import pytest

from divvy_cells.analysis.spectrum import SpectrumError, sqnr_db, tone_gain_db


def tones(length, *parts):
    n = np.arange(length)
    return sum(amplitude * np.sin(2 * np.pi * tone * n / length + 0.3) for tone, amplitude in parts)


@pytest.mark.parametrize("signal, noise", [(11, 23), (23, 11)])
def test_two_tones_give_their_power_ratio(signal, noise):
    record = tones(4096, (signal, 1.0), (noise, 1e-3))
    assert sqnr_db(record, signal, 64) == pytest.approx(60.0, abs=0.01)


def test_noise_out_of_band_is_not_counted():
    record = tones(4096, (11, 1.0), (23, 1e-3), (101, 1.0))
    assert sqnr_db(record, 11, 64) == pytest.approx(60.0, abs=0.01)


def test_dc_level_is_not_counted():
    record = tones(4096, (11, 1.0), (23, 1e-3)) + 0.5
    assert sqnr_db(record, 11, 64) == pytest.approx(60.0, abs=0.01)


def test_tone_bins_at_the_band_edges():
    record = tones(3840, (29, 1.0), (3, 1e-3), (13, 1e-3))
    sqnr_db(record, 29, 64)
    sqnr_db(tones(3840, (3, 1.0), (13, 1e-3)), 3, 64)
    with pytest.raises(SpectrumError, match="between"):
        sqnr_db(tones(3840, (31, 1.0), (13, 1e-3)), 31, 64)
    with pytest.raises(SpectrumError, match="between"):
        sqnr_db(tones(3840, (2, 1.0), (13, 1e-3)), 2, 64)


def test_tone_off_a_prime_bin_is_refused():
    with pytest.raises(SpectrumError, match="prime"):
        sqnr_db(tones(4096, (15, 1.0), (23, 1e-3)), 15, 64)


@pytest.mark.parametrize("record", [[], [0.0, math.nan] * 64, np.zeros((2, 64))])
def test_garbled_record_is_refused(record):
    with pytest.raises(SpectrumError):
        sqnr_db(record, 3, 1)


def test_record_that_does_not_split_into_bands_is_refused():
    with pytest.raises(SpectrumError, match="does not split"):
        sqnr_db(tones(4000, (11, 1.0)), 11, 64)


def test_silent_record_is_undecided():
    with pytest.raises(SpectrumError, match="undecided"):
        sqnr_db(np.zeros(4096), 11, 64)


@pytest.mark.parametrize("reference, expected", [(0.5, 0.0), (1.0, -6.0206)])
def test_tone_gain_against_its_input(reference, expected):
    record = tones(4096, (11, 0.5), (23, 1e-3))
    assert tone_gain_db(record, 11, reference) == pytest.approx(expected, abs=1e-3)


def test_tone_gain_needs_a_positive_amplitude():
    with pytest.raises(SpectrumError, match="positive"):
        tone_gain_db(tones(4096, (11, 0.5)), 11, 0.0)


@pytest.mark.parametrize("tone_bin", [0, 1, 2, 2049])
def test_tone_gain_refuses_a_bin_off_the_spectrum(tone_bin):
    with pytest.raises(SpectrumError, match="between"):
        tone_gain_db(tones(4096, (11, 0.5)), tone_bin, 0.5)


def test_tone_gain_refuses_a_garbled_record():
    with pytest.raises(SpectrumError, match="finite"):
        tone_gain_db([0.0, math.nan] * 64, 11, 0.5)
