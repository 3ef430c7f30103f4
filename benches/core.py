# ---------------------------------------------------------------------------
# core.py  production trim on the drawn core alone
# ---------------------------------------------------------------------------
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mc_pd  # noqa: E402
from corner import ROOT, Corner  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError  # noqa: E402

EXTRA = [ROOT / "cells" / "bias.sp", ROOT / "cells" / "ls_up.sp"]     # schematic, outside the drawn core


def main():
    c = Corner(needs=EXTRA)
    start = time.monotonic()
    b = mc_pd.Bench(c, extra=EXTRA, log="core.log")
    mc_pd.trim_and_flips(b, c)
    print(f"core: {len(b.runs)} comparisons in {time.monotonic() - start:.1f} s", flush=True)


if __name__ == "__main__":
    try:
        main()
    except (NgspiceError, T.TrimError, mc_pd.Undecided) as err:
        print(f"core error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
