"""trim bench (a signoff command bench with no row, for `make trim SAMPLE=N`): the production trim
on one mismatch sample at ss_0v75_0c, each step printed, on the same netlist as the sign-off's
(the drawn core extracted once it has its layout key).

signoff sim draws samples 1..N with seeds 1..N; `make trim SAMPLE=17` runs
    MIKASO_SAMPLE=17 signoff sim signoff/mikaso.toml trim --corner ss_0v75_0c --samples 17
and this bench simulates only the sample whose seed is MIKASO_SAMPLE; every other sample prints
one line that says it was not asked for and exits at once. The searches and figures are mc_pd's
(benches/mc_pd.py), so sample 17 here gives the figures of sample 17 in the sign-off's mc_pd run.
"""
import os
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mc_pd  # noqa: E402
from corner import Corner  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError  # noqa: E402


def main():
    asked = os.environ.get("MIKASO_SAMPLE", "")
    if not asked.isdigit():
        raise SystemExit("trim: set MIKASO_SAMPLE to the sample's number (make trim SAMPLE=N)")
    c = Corner()
    if c.seed != asked:
        print(f"trim: sample with seed {c.seed} not asked for (MIKASO_SAMPLE={asked})")
        return
    start = time.monotonic()
    b = mc_pd.Bench(c, log="trim.log")
    mc_pd.trim_and_flips(b, c)
    print(f"trim: sample {asked}, {len(b.runs)} comparisons in {time.monotonic() - start:.1f} s")


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, T.TrimError, mc_pd.Undecided) as err:
        print(f"trim error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
