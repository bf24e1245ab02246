import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "model"))

from kcmodel.linearity import coherent_sine, dnl_inl, ramp, sndr_db  # noqa: E402

BITS = 10
CODES = 1 << BITS
LENGTH = 8192
CYCLES = 1021
IDEAL_SNDR_DB = 6.02 * BITS + 1.76


def quantize(levels, transitions=None):
    """Codes of levels (fraction of full scale) at the given transitions in LSB, ideal by default."""
    if transitions is None:
        transitions = np.arange(1, CODES)
    return np.searchsorted(transitions, np.asarray(levels) * CODES, side="right")


def test_ideal_ramp():
    dnl, inl = dnl_inl(quantize(ramp(BITS)), BITS)
    assert len(dnl) == CODES - 2
    assert np.max(np.abs(dnl)) < 0.05
    assert np.max(np.abs(inl)) < 0.05


def test_wide_and_narrow_codes():
    transitions = np.arange(1, CODES, dtype=float)
    transitions[500:] += 2
    transitions[299] -= 0.75
    codes = quantize(ramp(BITS, overrange=0.01), transitions)
    dnl, inl = dnl_inl(codes, BITS)
    assert dnl[500 - 1] == pytest.approx(2, abs=0.05)
    assert dnl[299 - 1] == pytest.approx(-0.75, abs=0.05)
    assert inl[500 - 1] - inl[499 - 1] == pytest.approx(2, abs=0.05)
    assert inl[-1] == pytest.approx(0, abs=1e-9)


def test_ideal_sine():
    codes = quantize(coherent_sine(LENGTH, CYCLES, amplitude=0.5 - 0.25 / CODES))
    assert sndr_db(codes, CYCLES, BITS) == pytest.approx(IDEAL_SNDR_DB, abs=0.3)


def test_sine_with_noise():
    noise_lsb = 1.0
    random = np.random.default_rng(7)
    levels = coherent_sine(LENGTH, CYCLES, amplitude=0.45) + random.normal(0, noise_lsb / CODES, LENGTH)
    amplitude_lsb = 0.45 * CODES
    expected = 10 * math.log10(amplitude_lsb**2 / 2 / (1 / 12 + noise_lsb**2))
    assert sndr_db(quantize(levels), CYCLES, BITS) == pytest.approx(expected, abs=0.5)


def test_too_few_hits_raise():
    with pytest.raises(ValueError):
        dnl_inl(quantize(ramp(BITS, hits_a_code=15)), BITS)


@pytest.mark.parametrize(
    "codes",
    [
        np.array([], dtype=int),
        quantize(ramp(BITS)).astype(float),
        np.append(quantize(ramp(BITS)), -1),
        np.append(quantize(ramp(BITS)), CODES),
        quantize(ramp(BITS)).reshape(-1, 1),
    ],
    ids=["empty", "floats", "negative", "above full scale", "not a vector"],
)
def test_garbled_ramp_raises(codes):
    with pytest.raises(ValueError):
        dnl_inl(codes, BITS)


@pytest.mark.parametrize(
    "length, cycles",
    [(LENGTH, 1024), (LENGTH, 1021.5), (LENGTH, 4097), (512, 101)],
    ids=["shared factor", "not whole", "above nyquist", "too short"],
)
def test_bad_sine_record_raises(length, cycles):
    phase = 2 * math.pi * cycles * np.arange(length) / length
    codes = quantize(0.5 + 0.45 * np.sin(phase))
    with pytest.raises(ValueError):
        sndr_db(codes, cycles, BITS)
