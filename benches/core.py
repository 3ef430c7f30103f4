"""core bench (a signoff command bench of signoff/mikaso_core.toml): the production trim on the
drawn core alone at the corner, then its trimmed offset, on the extracted netlist, no mismatch.

The core (mikaso_core, from SIGNOFF_NETLIST) is driven and loaded as in the mc_pd bench: its bias
block (cells/bias.sp, schematic: it is not part of the drawn core) from a 100 nA bench current,
its four outputs into their up-shifters (cells/ls_up.sp, schematic) and each shifter into an
sg13g2 inverter; the control nodes through 100 kOhm into 700 fF, FIRE from an sg13g2 buffer.
The searches, the trim condition (the product's: vdiff = -k.LSB/2, design review R3) and the
figures are mc_pd's (benches/mc_pd.py): offset_untrimmed_mv, trim_code, offset_trimmed_mv (row
core_offset_trimmed), aux_pos_flip_mv, aux_neg_flip_mv and their band in LSB.
Exits non-zero when a simulation fails or a search cannot decide.
"""
import sys
import time
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))

import mc_pd  # noqa: E402
from corner import ROOT, Corner  # noqa: E402
from mikaso import trim as T  # noqa: E402
from mikaso.ngspice import NgspiceError  # noqa: E402

EXTRA = [ROOT / "cells" / "bias.sp", ROOT / "cells" / "ls_up.sp"]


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
