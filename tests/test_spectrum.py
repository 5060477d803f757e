import math

import numpy as np
import pytest

from weytrip import spectrum

SAMPLES, CYCLES = 4096, 401


def sine(amplitude=255.0 * 10 ** (-1 / 20), cycles=CYCLES, offset=256.0):
    return offset + amplitude * np.sin(2 * np.pi * cycles * np.arange(SAMPLES) / SAMPLES)


def test_ideal_quantiser_gives_its_textbook_sndr():
    codes = np.floor(sine() + 0.5)
    assert spectrum.sndr(codes, CYCLES) == pytest.approx(6.02 * 9 + 1.76 - 1, abs=0.3)


def test_added_noise_of_known_power():
    noise = np.random.default_rng(7).normal(0.0, 2.0, SAMPLES)
    signal = sine()
    expected = 10 * math.log10(np.mean((signal - 256) ** 2) / 4.0)
    assert spectrum.sndr(signal + noise, CYCLES) == pytest.approx(expected, abs=0.3)


def test_harmonic_at_minus_40_dbc():
    signal = sine() + 227.3 * 0.01 * np.sin(2 * np.pi * 2 * CYCLES * np.arange(SAMPLES) / SAMPLES)
    assert spectrum.sndr(signal, CYCLES) == pytest.approx(40.0, abs=0.1)


def test_wrong_bin_or_record_fails():
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(sine(), CYCLES + 1)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.sndr(sine(cycles=400), 400)


def test_linearity_of_a_wide_code():
    ramp = np.repeat(np.arange(512), 32)
    ramp = np.concatenate([ramp, np.full(32, 200)])
    codes, dnl, inl = spectrum.linearity(ramp)
    assert dnl[codes == 200][0] == pytest.approx(1.0, abs=0.01)
    assert np.abs(np.delete(dnl, np.flatnonzero(codes == 200))).max() < 0.01
    centre = np.flatnonzero(codes == 200)[0]
    assert inl[centre + 1] - inl[centre - 1] == pytest.approx(1.0, abs=0.02)
    assert inl[centre] - inl[centre - 1] == pytest.approx(0.5, abs=0.02)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.linearity(np.arange(512))


def test_codes_file(tmp_path):
    path = tmp_path / "codes.txt"
    path.write_text("0.1 300 0\n-0.2 100 1\n")
    rows = spectrum.read_codes(path)
    assert rows[:, 1].tolist() == [300, 100] and rows[:, 2].tolist() == [0, 1]
    path.write_text("0.1 300 0\n-0.2 x 1\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)
    path.write_text("0.1 600 0\n")
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(path)
    with pytest.raises(spectrum.SpectrumError):
        spectrum.read_codes(tmp_path / "missing.txt")
