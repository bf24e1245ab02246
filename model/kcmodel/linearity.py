"""Static and dynamic linearity of a code record, after IEEE Std 1241.

DNL and INL come from the histogram test with a linear ramp, SNDR from the three-parameter
sine-wave fit at the known frequency of a coherent record.
"""

import math

import numpy as np

LEAST_HITS_A_CODE = 16


def checked_codes(codes, bits):
    codes = np.asarray(codes)
    if codes.ndim != 1 or codes.size == 0:
        raise ValueError("codes must be a non-empty vector")
    if codes.dtype.kind not in "iu":
        raise ValueError(f"codes must be integers, not {codes.dtype}")
    if codes.min() < 0 or codes.max() >= 1 << bits:
        raise ValueError(f"codes run from {codes.min()} to {codes.max()}, outside 0 to {(1 << bits) - 1}")
    return codes


def dnl_inl(codes, bits=10):
    """DNL and INL in LSB of the inner codes 1 to 2^bits - 2 (element i is code i + 1), from a ramp histogram.

    The end codes also take the ramp beyond full scale and are left out. The LSB is the mean
    width of the inner codes, so INL is the end-point INL: element i is the error of the
    transition above code i + 1 from the line through the first and last inner transitions.
    """
    codes = checked_codes(codes, bits)
    hits = np.bincount(codes, minlength=1 << bits)[1:-1]
    mean_hits = hits.mean()
    if mean_hits < LEAST_HITS_A_CODE:
        raise ValueError(f"{mean_hits:.1f} hits a code, fewer than {LEAST_HITS_A_CODE}")

    width = hits / mean_hits
    dnl = width - 1
    inl = np.cumsum(dnl)
    return dnl, inl


def sine_fit(record, cycles):
    """Amplitude, phase terms and offset of the three-parameter least-squares fit, and its residual."""
    phase = 2 * math.pi * cycles * np.arange(len(record)) / len(record)
    basis = np.column_stack([np.cos(phase), np.sin(phase), np.ones(len(record))])
    terms, *_ = np.linalg.lstsq(basis, record, rcond=None)
    return terms, record - basis @ terms


def sndr_db(codes, cycles, bits=10):
    """SNDR in dB of a coherent sine record: the fitted sine's power over the residual's mean square."""
    codes = checked_codes(codes, bits)
    length = len(codes)
    if length < 1 << bits:
        raise ValueError(f"a record of {length} samples is shorter than {1 << bits}")
    if int(cycles) != cycles or not 0 < cycles < length / 2:
        raise ValueError(f"{cycles} cycles in {length} samples is not a whole number below the Nyquist limit")
    if math.gcd(int(cycles), length) != 1:
        raise ValueError(f"{cycles} cycles and {length} samples share a factor, so the record repeats phases")

    (cosine, sine, _), residual = sine_fit(codes.astype(float), int(cycles))
    signal = (cosine**2 + sine**2) / 2
    noise = np.mean(residual**2)
    if noise == 0:
        raise ValueError("the record fits the sine exactly")
    return 10 * math.log10(signal / noise)


def ramp(bits=10, hits_a_code=64, overrange=0.01):
    """Levels as a fraction of full scale, rising from -overrange to 1 + overrange with hits_a_code a code."""
    count = round((1 + 2 * overrange) * (1 << bits) * hits_a_code)
    return np.linspace(-overrange, 1 + overrange, count)


def coherent_sine(length, cycles, amplitude=0.5, middle=0.5):
    """A sine of cycles whole periods in length samples, as a fraction of full scale."""
    if math.gcd(int(cycles), length) != 1:
        raise ValueError(f"{cycles} cycles and {length} samples are not coprime")
    return middle + amplitude * np.sin(2 * math.pi * cycles * np.arange(length) / length)
