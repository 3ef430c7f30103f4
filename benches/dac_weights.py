# ---------------------------------------------------------------------------
# dac_weights.py  dac_weights bench: the MSB step against binary
# ---------------------------------------------------------------------------
import math
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
from corner import Corner, spiceinit  # noqa: E402

# codes of the short run, each held calibrate.SLOT: the MSB carry read up and back down, then the
# full scale read up and back down, each jump's first code held a slot longer
SEQUENCE = [512, 512, 511, 511, 512, 511, 0, 0, 1023, 1023, 0, 0]
MSB = (3, 4, 5)              # slots read: 511, 512, 511
FULL = (7, 9, 11)            # slots read: 0, 1023, 0


def msb_step_error_lsb(step, full):
    """The step from code 511 to 512 less one LSB, in LSB of full / 1023 (0 for a binary DAC).

    step and full are a half's top-node steps from 511 to 512 and from 0 to 1023. A full step that
    is not positive, or a figure that is not finite, raises ValueError.
    """
    if not (math.isfinite(step) and math.isfinite(full)):
        raise ValueError(f"steps that are not finite: {step}, {full}")
    if not full > 0:
        raise ValueError(f"a full-scale step that is not positive: {full}")
    return 1023 * step / full - 1.0


def steps(v, half):
    """(step 511 to 512, step 0 to 1023) of one half from the run's reads; half N takes ~D."""
    sign = 1 if half == "p" else -1

    def rise(a, b, a2):
        return sign * (v[f"{half}{b}"] - (v[f"{half}{a}"] + v[f"{half}{a2}"]) / 2)
    return rise(*MSB), rise(*FULL)


def main():
    c = Corner()
    spiceinit(c)
    start = time.monotonic()
    names = [f"{h}{j}" for j in range(len(SEQUENCE)) for h in "pn"]
    try:
        lines = calibrate.run_ngspice(c.dir / "dac_msb", "dac", calibrate.dac_deck(c, SEQUENCE))
        v = calibrate.read_values(lines, names)
        errors = {h: msb_step_error_lsb(*steps(v, h)) for h in "pn"}
    except (*calibrate.ERRORS, ValueError) as err:
        print(f"dac_weights bench error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
    for h in "pn":
        step, full = steps(v, h)
        print(f"half {h.upper()}: step 511 to 512 {1e6 * step:.2f} uV, 0 to 1023 {1e3 * full:.4f} mV")
        print(f"msb_step_error_{h}_lsb = {errors[h]:.4f}")
    worst = max(errors.values(), key=abs)
    print(f"msb_step_error_lsb = {worst:.4f}")
    print(f"dac_weights: {time.monotonic() - start:.0f} s, corner {c.name}")


if __name__ == "__main__":
    main()
