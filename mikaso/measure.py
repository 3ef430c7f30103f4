"""Measurements on Mikaso's output codes (10-bit, 0..1023): spectrum, linearity, comparisons, agreement.

Every function checks its input and raises ValueError with the reason on a missing or garbled one:
empty, wrong length, codes that are not integers or lie outside 0..2^nbits - 1, NaN, a signal bin
outside 1..n/2 - 1, lists of unequal length. Nothing is clipped, skipped or defaulted.

- sndr_db, sfdr_db: a coherently sampled sine (the model's 1024-point sine at bin 137), no
  window. The one-sided spectrum has bins 0..n/2; bin 0 (DC) is never counted. Signal: the power of
  the signal bin alone. Noise and distortion: every other bin 1..n/2 (the Nyquist bin included,
  with its one-sided weight). SFDR: the signal bin over the largest of those other bins.
  enob turns an SNDR in dB into bits.
- spectrum_dbfs: each bin's amplitude in dB relative to a full-scale sine of the code range
  (peak 2^(nbits-1) LSB), for the datasheet's plot.
- dnl_inl_histogram: code density (histogram) test of a sine that overdrives both ends, the arcsine
  method of IEEE Std 1241 ("Standard for Terminology and Test Methods for Analog-to-Digital
  Converters", the sine-wave histogram test of the code transition levels): transition levels
  T_k = -cos(pi * C_k / N) up to offset and gain, from the cumulative histogram; DNL of the inner
  codes; INL at each transition against the end-point line (first and last transition), the
  cumulative sum of the DNL.
- comparisons_mean, count_differences: comparisons per conversion (each 1..11).
- worst_difference: the largest |a_i - b_i| of two code lists and where it is (row model_agreement).
- read_conversions: a run's file of one line "code ncomp ninv" per conversion.
- sine_inputs: a sine stimulus, coherent when cycles and n share no factor.
"""
import math
import numbers
from collections import namedtuple
from pathlib import Path

import numpy as np

NBITS = 10
MAX_COMPARISONS = 11          # a conversion takes 1..11 comparisons, the 11th a repeat (rtl/sar_ctrl.sv)

Difference = namedtuple("Difference", "size signed index")       # |a_i - b_i|, a_i - b_i, i
CountDifferences = namedtuple("CountDifferences", "diffs mean")  # a_i - b_i for each i, their mean
Linearity = namedtuple("Linearity", "dnl dnl_codes inl inl_codes missing hits")
Conversions = namedtuple("Conversions", "codes ncomp ninv")


# ---------------------------------------------------------------- input checks

def _integers(values, what, low, high):
    """values as a 1-D int64 array, each an integer in low..high; anything else raises ValueError."""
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


# ---------------------------------------------------------------- spectrum

def _power(codes, signal_bin, n):
    """One-sided power of bins 0..n/2 of the codes, after the checks of sndr_db."""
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
    p[1:n // 2] *= 2.0                 # one-sided: bins 1..n/2-1 carry both halves; DC and Nyquist once
    largest = 1 + int(np.argmax(p[1:]))
    if p[largest] <= 0.0:
        raise ValueError("the codes are constant: no sine at all")
    if p[largest] > p[signal_bin]:
        raise ValueError(f"the largest bin is {largest}, not the signal bin {signal_bin}: "
                         "a wrong signal bin, or not a coherent sine at it")
    return p


def sndr_db(codes, signal_bin, n=1024):
    """SNDR in dB of n codes of a coherent sine at signal_bin, no window.

    Signal: the power of bin signal_bin. Noise and distortion: the sum over every other bin
    1..n/2 of the one-sided spectrum (Nyquist included); bin 0 (DC) is not counted.
    Raises ValueError when the signal bin is not the largest non-DC bin (a wrong bin).
    """
    p = _power(codes, signal_bin, n)
    noise = p[1:].sum() - p[signal_bin]
    if noise <= 0.0:
        raise ValueError("no noise or distortion at all: the codes are not a quantised sine")
    return 10.0 * math.log10(p[signal_bin] / noise)


def sfdr_db(codes, signal_bin, n=1024):
    """SFDR in dB (dBc): the signal bin over the largest other bin 1..n/2 (DC not counted)."""
    p = _power(codes, signal_bin, n)
    others = np.delete(p[1:], signal_bin - 1)
    spur = others.max()
    if spur <= 0.0:
        raise ValueError("no spur at all: the codes are not a quantised sine")
    return 10.0 * math.log10(p[signal_bin] / spur)


def enob(sndr):
    """Effective number of bits from an SNDR in dB (as sndr_db gives it): (SNDR - 1.76) / 6.02."""
    if isinstance(sndr, bool) or not isinstance(sndr, numbers.Real) or not math.isfinite(float(sndr)):
        raise ValueError(f"SNDR must be a finite number of dB, not {sndr!r}")
    return (float(sndr) - 1.76) / 6.02


def spectrum_dbfs(codes, nbits=NBITS):
    """Amplitude of each bin 0..n/2 of the codes in dBFS (no window), n = len(codes), even.

    0 dBFS is a full-scale sine of the code range, peak 2^(nbits-1) LSB. The codes are taken about
    mid-scale (2^nbits - 1)/2, so bin 0 shows the offset from it. An empty bin reads -300 dBFS.
    """
    x = _codes(codes, nbits)
    n = len(x)
    if n < 8 or n % 2:
        raise ValueError(f"codes: {n} of them; the spectrum needs an even number, at least 8")
    amp = np.abs(np.fft.rfft(x - ((1 << nbits) - 1) / 2.0)) / n
    amp[1:n // 2] *= 2.0               # peak amplitude of a sine in bins 1..n/2-1
    full = float(1 << (nbits - 1))
    return 20.0 * np.log10(np.maximum(amp / full, 1e-15))


# ---------------------------------------------------------------- comparisons and agreement

def comparisons_mean(counts):
    """Mean comparisons per conversion; each count an integer 1..11."""
    return float(_counts(counts).mean())


def count_differences(a, b):
    """Signed differences a_i - b_i of the comparison counts of the same conversions, and their mean."""
    x, y = _counts(a, "comparison counts a"), _counts(b, "comparison counts b")
    _same_length(x, y, "comparison counts")
    d = x - y
    return CountDifferences([int(v) for v in d], float(d.mean()))


def worst_difference(a, b, nbits=NBITS):
    """The largest |a_i - b_i| of two equal-length code lists: Difference(size, signed, index).

    signed is a_i - b_i at that index; on a tie the first index is taken.
    """
    x, y = _codes(a, nbits, "codes a"), _codes(b, nbits, "codes b")
    _same_length(x, y, "code lists")
    d = x - y
    i = int(np.argmax(np.abs(d)))
    return Difference(int(abs(d[i])), int(d[i]), i)


# ---------------------------------------------------------------- linearity

def dnl_inl_histogram(codes, nbits=NBITS):
    """DNL and INL in LSB by the code-density (arcsine) method of IEEE Std 1241 (sine-wave histogram).

    The input must be a sine that overdrives both ends slightly: code 0 and code 2^nbits - 1 must
    both occur (else ValueError). With H the histogram and N the number of codes, the transition
    into code k (k = 1..2^nbits - 1) lies at T_k = -cos(pi * C_k / N), C_k = H[0] + .. + H[k-1],
    up to the sine's offset and amplitude, which the end-point normalisation removes: the LSB is
    (T_last - T_1) / (2^nbits - 2).
    Returns Linearity(dnl, dnl_codes, inl, inl_codes, missing, hits):
      dnl[i]   width of code dnl_codes[i] over the LSB, minus 1, for the inner codes 1..2^nbits - 2
               (the end codes have no width and are excluded);
      inl[i]   deviation of transition inl_codes[i] (into code 1..2^nbits - 1) from the end-point
               line, in LSB: the cumulative sum of the DNL, 0 at the first and last transition;
      missing  inner codes that never occurred (their DNL is -1);
      hits     the histogram, 2^nbits entries.
    """
    x = _codes(codes, nbits)
    m = 1 << nbits
    hits = np.bincount(x, minlength=m)
    for end in (0, m - 1):
        if hits[end] == 0:
            raise ValueError(f"code {end} never occurs: the sine must overdrive both ends of the range")
    total = len(x)
    c = np.cumsum(hits)[:-1]                        # C_k for k = 1..m-1
    t = -np.cos(np.pi * c / total)                  # T_k, arbitrary offset and gain
    widths = np.diff(t)                              # codes 1..m-2
    lsb = (t[-1] - t[0]) / (m - 2)
    if not lsb > 0.0:
        raise ValueError("the inner codes span no range: no transition levels can be found")
    dnl = widths / lsb - 1.0
    inl = np.concatenate(([0.0], np.cumsum(dnl)))
    inl[-1] = 0.0                                    # the end point, exactly (the sum is 0 up to rounding)
    inner = np.arange(1, m - 1)
    missing = [int(k) for k in inner[hits[1:m - 1] == 0]]
    return Linearity(dnl, inner, inl, np.arange(1, m), missing, hits)


def sine_inputs(n, amplitude, offset, cycles, phase=0.0):
    """n samples of offset + amplitude * sin(2 pi cycles i / n + phase), i = 0..n-1.

    Coherent (each phase met once) when cycles is an integer with no factor in common with n; for
    a histogram choose the amplitude a little beyond full scale so that both end codes occur.
    """
    if not (isinstance(n, numbers.Integral) and n >= 1):
        raise ValueError(f"n must be a positive integer, not {n!r}")
    for name, v in (("amplitude", amplitude), ("offset", offset), ("cycles", cycles), ("phase", phase)):
        if isinstance(v, bool) or not isinstance(v, numbers.Real) or not math.isfinite(float(v)):
            raise ValueError(f"{name} must be a finite number, not {v!r}")
    if not amplitude > 0 or not cycles > 0:
        raise ValueError("amplitude and cycles must be positive")
    i = np.arange(n)
    return offset + amplitude * np.sin(2.0 * np.pi * cycles * i / n + phase)


# ---------------------------------------------------------------- a run's file

def read_conversions(path, nbits=NBITS):
    """A run's conversions from a file of lines "code ncomp ninv" (one a conversion).

    Blank lines and text after '#' are ignored. code is 0..2^nbits - 1, ncomp 1..11, ninv
    0..ncomp. A missing or empty file, or any other line, raises ValueError.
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
