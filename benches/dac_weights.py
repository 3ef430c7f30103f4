# ---------------------------------------------------------------------------
# dac_weights.py  dac_weights bench: the calibrated MSB against binary
# ---------------------------------------------------------------------------
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
from corner import Corner, spiceinit  # noqa: E402


def msb_step_error_lsb(weights):
    """A half's step from code 511 to 512 less one LSB, in its own LSB (0 for a binary DAC).

    Other than ten weights, bit 0 first, or a weight that is not positive, raises ValueError.
    """
    if len(weights) != 10:
        raise ValueError(f"{len(weights)} weights, not ten")
    if not all(w > 0 for w in weights):
        raise ValueError(f"weights that are not positive: {weights}")
    lsb = sum(weights) / 1023
    return (weights[9] - sum(weights[:9])) / lsb - 1.0


def main():
    c = Corner()
    spiceinit(c)
    start = time.monotonic()
    try:
        _, _, s_p, s_n, _ = calibrate.dac(c)
    except calibrate.ERRORS as err:
        print(f"dac_weights bench error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
    errors = {"p": msb_step_error_lsb(s_p), "n": msb_step_error_lsb(s_n)}
    for half, s in (("p", s_p), ("n", s_n)):
        print(f"half {half.upper()}: weights (uV) " + " ".join(f"{1e6 * w:.2f}" for w in s))
        print(f"msb_weight_{half} = {s[9] / (512 * sum(s) / 1023):.6f}")
        print(f"msb_step_error_{half}_lsb = {errors[half]:.4f}")
    worst = max(errors.values(), key=abs)
    print(f"msb_step_error_lsb = {worst:.4f}")
    print(f"dac_weights: {time.monotonic() - start:.0f} s, corner {c.name}")


if __name__ == "__main__":
    main()
