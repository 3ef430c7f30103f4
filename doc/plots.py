"""Generator of the datasheet's plots, from the logs of one sign-off run (transistors, the drawn core
extracted, the other cells as schematics).

    python3 doc/plots.py [RUN_FOLDER]     (default build/signoff/mikaso, as `make test` leaves it)

Writes doc/dc_error.png (code error of the eight DC inputs at each corner, adc bench) and
doc/mc_pd_offset.png (main detector offset before and after trim, and both auxiliary flips, for
the 40 mismatch samples of mc_pd at ss_0v75_0c). Each plot's title names its source. A missing or
unparsed log fails.
"""
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402

CORNERS = ["tt", "ss_0v75_0c", "ff_0v85_70c"]
DOCS = Path(__file__).resolve().parent


def adc_errors(run, corner):
    log = run / "spec" / "adc" / corner / "command.log"
    rows = re.findall(r"^input (\d): ([+-][\d.]+) of 2\*VDDA\s+code (\d+)\s+ideal (\d+)", log.read_text(), re.M)
    if len(rows) != 8:
        sys.exit(f"{log}: {len(rows)} inputs, not eight")
    return [float(f) for _, f, _, _ in rows], [int(c) - int(i) for _, _, c, i in rows]


def mc_pd(run):
    out = {k: [] for k in ("offset_untrimmed_mv", "offset_trimmed_mv", "aux_pos_flip_mv", "aux_neg_flip_mv")}
    logs = sorted((run / "spec" / "mc_pd").glob("ss_0v75_0c_sample_*/command.log"),
                  key=lambda p: int(p.parent.name.rsplit("_", 1)[1]))     # by sample number
    if len(logs) != 40:
        sys.exit(f"{len(logs)} mc_pd samples, not 40")
    for log in logs:
        text = log.read_text()
        for k in out:
            found = re.search(rf"^{k} = (\S+)", text, re.M)
            if not found:
                sys.exit(f"{log}: no {k}")
            out[k].append(float(found.group(1)))
    return out


def main():
    run = Path(sys.argv[1] if len(sys.argv) > 1 else "build/signoff/mikaso")
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    for corner, mark in zip(CORNERS, "os^"):
        x, e = adc_errors(run, corner)
        ax.plot(x, e, mark, label=corner)
    ax.axhspan(-2, 2, color="0.9", label="dc_error_typical limit (tt)")
    ax.set_xlabel("input, fraction of 2*VDDA")
    ax.set_ylabel("code - ideal code (LSB)")
    ax.set_ylim(-4.5, 4.5)
    ax.legend(fontsize=7, loc="lower right")
    ax.set_title("adc bench, extracted core, after trim (signoff run signoff/mikaso.toml, each corner)", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "dc_error.png")

    m = mc_pd(run)
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    n = range(1, 41)
    ax.plot(n, m["offset_untrimmed_mv"], "o", ms=3, label="main, untrimmed")
    ax.plot(n, m["offset_trimmed_mv"], "s", ms=3, label="main, trimmed")
    ax.plot(n, m["aux_pos_flip_mv"], "^", ms=3, label="upper auxiliary flip")
    ax.plot(n, m["aux_neg_flip_mv"], "v", ms=3, label="lower auxiliary flip")
    ax.axhspan(-2, 2, color="0.9", label="pd_offset_trimmed limit")
    ax.set_xlabel("mismatch sample")
    ax.set_ylabel("CTLP - CTLN at the flip (mV)")
    ax.legend(fontsize=7, ncol=2)
    ax.set_title("mc_pd, extracted core, ss_0v75_0c, 40 samples, seeds 1-40 (signoff run signoff/mikaso.toml)", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "mc_pd_offset.png")


if __name__ == "__main__":
    main()
