"""SNDR of a coherently sampled sine, and DNL and INL from a code histogram."""

import math
from pathlib import Path

import numpy as np

BITS = 9


class SpectrumError(ValueError):
    pass


def read_codes(path):
    """Input (V), code and digit error of every conversion in a model codes file."""
    path = Path(path)
    if not path.is_file():
        raise SpectrumError(f"no codes file {path}")
    rows = []
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split()
        try:
            volts, code, flag = float(fields[0]), int(fields[1]), int(fields[2])
        except (IndexError, ValueError):
            raise SpectrumError(f"{path}, line {number}: expected an input, a code and a flag, found {line!r}") from None
        if len(fields) != 3 or not 0 <= code < 2**BITS or not math.isfinite(volts):
            raise SpectrumError(f"{path}, line {number}: {line!r} is out of range")
        rows.append((volts, code, flag))
    if not rows:
        raise SpectrumError(f"{path} holds no conversion")
    return np.array(rows)


def sndr(codes, cycles):
    """SNDR in dB of a sine of exactly `cycles` periods in the record, with no window."""
    codes = np.asarray(codes, dtype=float)
    count = len(codes)
    if count < 64 or not 0 < cycles < count // 2:
        raise SpectrumError(f"{cycles} cycles in {count} samples is no coherent record")
    if math.gcd(int(cycles), count) != 1:
        raise SpectrumError(f"{cycles} cycles and {count} samples share a factor, so the record repeats itself")
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = 0.0
    if count % 2 == 0:
        power[-1] /= 2
    signal = power[cycles]
    if signal <= 0.5 * power.max():
        raise SpectrumError(f"bin {cycles} is not the largest tone of the record")
    rest = power.sum() - signal
    if rest <= 0:
        raise SpectrumError("the record holds no noise or distortion at all")
    return 10 * math.log10(signal / rest)


def spectrum_db(codes):
    """Power of each bin in dB relative to the largest, for plots."""
    codes = np.asarray(codes, dtype=float)
    power = np.abs(np.fft.rfft(codes - codes.mean())) ** 2
    power[0] = power[1:].min()
    return 10 * np.log10(np.maximum(power / power.max(), 1e-30))


def linearity(codes, first=1, last=2**BITS - 2):
    """DNL and INL in LSB of every code from first to last, from the histogram of a linear ramp."""
    codes = np.asarray(codes, dtype=int)
    counts = np.bincount(codes, minlength=2**BITS)[first:last + 1].astype(float)
    if counts.sum() < 16 * len(counts):
        raise SpectrumError(f"{int(counts.sum())} conversions are too few for {len(counts)} codes")
    dnl = counts / counts.mean() - 1
    inl = np.cumsum(dnl) - dnl / 2
    inl -= np.linspace(inl[0], inl[-1], len(inl))
    return np.arange(first, last + 1), dnl, inl
