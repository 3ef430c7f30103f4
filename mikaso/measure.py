# ---------------------------------------------------------------------------
# measure.py  spectrum, linearity and comparison counts of output codes
# ---------------------------------------------------------------------------
# Every function raises ValueError, with the reason, on a missing or garbled input. Nothing is
# clipped, skipped or given a default.
import math
import numbers
from collections import namedtuple
from pathlib import Path

import numpy as np

NBITS = 10
MAX_COMPARISONS = 11          # the 11th is a repeat after a missed race

Difference = namedtuple("Difference", "size signed index")       # |a_i - b_i|, a_i - b_i, i
CountDifferences = namedtuple("CountDifferences", "diffs mean")  # a_i - b_i, their mean
Linearity = namedtuple("Linearity", "dnl dnl_codes inl inl_codes missing hits")
Conversions = namedtuple("Conversions", "codes ncomp ninv")


# ---- input checks ----

def _integers(values, what, low, high):
    """values as a 1-D int64 array of integers in low..high, else ValueError."""
    if values is None:
        raise ValueError(f"{what}: missing (None)")
    if isinstance(values, (str, bytes)):
        raise ValueError(f"{what}: a string, not a list of numbers")
    try:
        items = list(values)
    except TypeError:
        raise ValueError(f"{what}: not a list of numbers ({type(values).__name__})") from None
    if not items:
        raise ValueError(f"{what}: empty")
    out = np.empty(len(items), dtype=np.int64)
    for i, v in enumerate(items):
        if isinstance(v, (bool, np.bool_)) or not isinstance(v, numbers.Real):
            raise ValueError(f"{what}: entry {i} is {v!r}, not a number")
        if isinstance(v, numbers.Integral):
            iv = int(v)
        else:
            fv = float(v)
            if math.isnan(fv):
                raise ValueError(f"{what}: entry {i} is NaN")
            if not math.isfinite(fv) or fv != math.floor(fv):
                raise ValueError(f"{what}: entry {i} is {fv!r}, not an integer")
            iv = int(fv)
        if not low <= iv <= high:
            raise ValueError(f"{what}: entry {i} is {iv}, outside {low}..{high}")
        out[i] = iv
    return out


def _codes(codes, nbits=NBITS, what="codes"):
    if not (isinstance(nbits, numbers.Integral) and 1 <= nbits <= 24):
        raise ValueError(f"nbits must be an integer 1..24, not {nbits!r}")
    return _integers(codes, what, 0, (1 << nbits) - 1)


def _counts(counts, what="comparison counts"):
    return _integers(counts, what, 1, MAX_COMPARISONS)


def _same_length(a, b, what):
    if len(a) != len(b):
        raise ValueError(f"{what}: lengths differ ({len(a)} and {len(b)})")


# ---- spectrum ----

def _power(codes, signal_bin, n):
    """One-sided power of bins 0..n/2."""
    if not (isinstance(n, numbers.Integral) and n >= 8 and n % 2 == 0):
        raise ValueError(f"n must be an even integer of at least 8, not {n!r}")
    x = _codes(codes)
    if len(x) != n:
        raise ValueError(f"codes: {len(x)} of them, not n = {n}")
    if isinstance(signal_bin, bool) or not isinstance(signal_bin, numbers.Integral) \
            or not 1 <= signal_bin <= n // 2 - 1:
        raise ValueError(f"signal bin {signal_bin!r} outside 1..{n // 2 - 1}")
    spec = np.fft.rfft(x.astype(float))
    p = np.abs(spec) ** 2
    p[1:n // 2] *= 2.0                 # DC and Nyquist are counted once
    largest = 1 + int(np.argmax(p[1:]))
    if p[largest] <= 0.0:
        raise ValueError("the codes are constant: no sine at all")
    if p[largest] > p[signal_bin]:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {signal_bin}: "
                         "a wrong signal bin, or not a coherent sine at it")
    return p


def sndr_db(codes, signal_bin, n=1024):
    """SNDR in dB of a coherent sine, no window, DC left out and the Nyquist bin counted.

    Raises ValueError when signal_bin is not the largest bin above DC.
    """
    p = _power(codes, signal_bin, n)
    noise = p[1:].sum() - p[signal_bin]
    if noise <= 0.0:
        raise ValueError("no noise or distortion at all: the codes are not a quantised sine")
    return 10.0 * math.log10(p[signal_bin] / noise)


def sfdr_db(codes, signal_bin, n=1024):
    """SFDR in dBc against the largest other bin above DC."""
    p = _power(codes, signal_bin, n)
    others = np.delete(p[1:], signal_bin - 1)
    spur = others.max()
    if spur <= 0.0:
        raise ValueError("no spur at all: the codes are not a quantised sine")
    return 10.0 * math.log10(p[signal_bin] / spur)


def enob(sndr):
    if isinstance(sndr, bool) or not isinstance(sndr, numbers.Real) or not math.isfinite(float(sndr)):
        raise ValueError(f"SNDR must be a finite number of dB, not {sndr!r}")
    return (float(sndr) - 1.76) / 6.02


def spectrum_dbfs(codes, nbits=NBITS):
    """Amplitude of each bin in dBFS, no window, 0 dBFS a sine of peak 2^(nbits-1) LSB.

    Bin 0 holds the offset from mid-scale, and an empty bin reads -300 dBFS.
    """
    x = _codes(codes, nbits)
    n = len(x)
    if n < 8 or n % 2:
        raise ValueError(f"codes: {n} of them; the spectrum needs an even number, at least 8")
    amp = np.abs(np.fft.rfft(x - ((1 << nbits) - 1) / 2.0)) / n
    amp[1:n // 2] *= 2.0               # peak amplitude
    full = float(1 << (nbits - 1))
    return 20.0 * np.log10(np.maximum(amp / full, 1e-15))


# ---- comparisons and agreement ----

def comparisons_mean(counts):
    return float(_counts(counts).mean())


def count_differences(a, b):
    x, y = _counts(a, "comparison counts a"), _counts(b, "comparison counts b")
    _same_length(x, y, "comparison counts")
    d = x - y
    return CountDifferences([int(v) for v in d], float(d.mean()))


def worst_difference(a, b, nbits=NBITS):
    """The largest |a_i - b_i|, the first index on a tie."""
    x, y = _codes(a, nbits, "codes a"), _codes(b, nbits, "codes b")
    _same_length(x, y, "code lists")
    d = x - y
    i = int(np.argmax(np.abs(d)))
    return Difference(int(abs(d[i])), int(d[i]), i)


# ---- linearity ----

def dnl_inl_histogram(codes, nbits=NBITS):
    """DNL of the inner codes and INL against the end-point line, in LSB.

    This is the sine-wave histogram test of "IEEE Standard for Terminology and Test Methods for
    Analog-to-Digital Converters" (IEEE Std 1241). The sine must overdrive both ends, else
    ValueError.
    """
    x = _codes(codes, nbits)
    m = 1 << nbits
    hits = np.bincount(x, minlength=m)
    for end in (0, m - 1):
        if hits[end] == 0:
            raise ValueError(f"code {end} never occurs: the sine must overdrive both ends of the range")
    total = len(x)
    c = np.cumsum(hits)[:-1]                        # C_k, k = 1..m-1
    t = -np.cos(np.pi * c / total)                  # T_k up to offset and gain
    widths = np.diff(t)                              # codes 1..m-2
    lsb = (t[-1] - t[0]) / (m - 2)
    if not lsb > 0.0:
        raise ValueError("the inner codes span no range: no transition levels can be found")
    dnl = widths / lsb - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl[-1] = 0.0                                    # the sum is 0 only up to rounding
    inner = np.arange(1, m - 1)
    missing = [int(k) for k in inner[hits[1:m - 1] == 0]]
    return Linearity(dnl, inner, inl, np.arange(1, m), missing, hits)


def sine_inputs(n, amplitude, offset, cycles, phase=0.0):
    """n samples of a sine, coherent when cycles and n share no factor."""
    if not (isinstance(n, numbers.Integral) and n >= 1):
        raise ValueError(f"n must be a positive integer, not {n!r}")
    for name, v in (("amplitude", amplitude), ("offset", offset), ("cycles", cycles), ("phase", phase)):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(float(v)):
            raise ValueError(f"{name} must be a finite number, not {v!r}")
    if not amplitude > 0 or not cycles > 0:
        raise ValueError("amplitude and cycles must be positive")
    i = np.arange(n)
    return offset + amplitude * np.sin(2.0 * np.pi * cycles * i / n + phase)


# ---- a run's file ----

def read_conversions(path, nbits=NBITS):
    """Conversions from lines "code ncomp ninv", '#' starting a comment.

    A missing or empty file, or any other line, raises ValueError.
    """
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    codes, ncomp, ninv = [], [], []
    top = (1 << nbits) - 1
    for number, line in enumerate(path.read_text().splitlines(), 1):
        fields = line.split("#")[0].split()
        if not fields:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            code, nc, ni = (int(f) for f in fields)
        except ValueError:
            raise ValueError(f"{path}:{number}: not 'code ncomp ninv': {line!r}") from None
        if not (0 <= code <= top and 1 <= nc <= MAX_COMPARISONS and 0 <= ni <= nc):
            raise ValueError(f"{path}:{number}: out of range (code 0..{top}, ncomp 1..{MAX_COMPARISONS}, "
                             f"ninv 0..ncomp): {line!r}")
        codes.append(code)
        ncomp.append(nc)
        ninv.append(ni)
    if not codes:
        raise ValueError(f"{path}: no conversions")
    return Conversions(codes, ncomp, ninv)
