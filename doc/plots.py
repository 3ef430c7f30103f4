# -----------------------------------------------------------------------------
# plots.py  the datasheet's plots from sign-off and model runs
# -----------------------------------------------------------------------------
# A missing or unreadable log or file stops the script with a non-zero exit and the reason.
import argparse
import re
import sys
from pathlib import Path

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from mikaso import measure  # noqa: E402

CORNERS = ["tt", "ss_0v75_0c", "ff_0v85_70c"]
DOCS = Path(__file__).resolve().parent


# ---- the sign-off run's plots ----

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


def signoff_plots(argv):
    run = Path(argv[0] if argv else "build/signoff/mikaso")

    # DC error at each corner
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
    plt.close(fig)

    # mc_pd offsets and flips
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
    plt.close(fig)

    # mc_pd offset histogram
    fig, ax = plt.subplots(figsize=(6, 3.2), dpi=100)
    edges = np.arange(-6.0, 6.51, 0.5)
    for key, label, color in (("offset_untrimmed_mv", "untrimmed (TRIM = 13)", "C0"),
                              ("offset_trimmed_mv", "after the production trim", "C1")):
        x = np.array(m[key])
        if x.min() < edges[0] or x.max() > edges[-1]:
            sys.exit(f"mc_pd {key} lies outside the histogram's {edges[0]} .. {edges[-1]} mV")
        ax.hist(x, bins=edges, alpha=0.6, color=color,
                label=f"{label}: mean {x.mean():+.2f} mV, sigma {x.std(ddof=1):.2f} mV")
    ax.axvline(-2, color="0.5", ls="--", lw=0.8, label="pd_offset_trimmed limit, +-2 mV")
    ax.axvline(2, color="0.5", ls="--", lw=0.8)
    ax.set_xlabel("main detector offset at the line pair's input, from the ideal flip (mV)")
    ax.set_ylabel("samples (of 40)")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title("mc_pd, extracted core, ss_0v75_0c, 40 samples, seeds 1-40 (signoff run signoff/mikaso.toml)", fontsize=8)
    fig.tight_layout()
    fig.savefig(DOCS / "mc_pd_histogram.png")
    plt.close(fig)


# ---- the model's plots ----

SINE_N = 1024          # the model bench's coherent sine
SINE_BIN = 137


def model_title(what, command, corner, sample):
    return f"{what}, from the model:\n{command}, {corner}, sample {sample}"


def read_transfer(path):
    """A ramp's (input in mV, code) pairs. Raises ValueError."""
    path = Path(path)
    if not path.is_file():
        raise ValueError(f"{path}: no such file")
    vin, codes = [], []
    for n, line in enumerate(path.read_text().splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        parts = line.split()
        try:
            if len(parts) != 2:
                raise ValueError
            v, c = float(parts[0]), int(parts[1])
        except ValueError:
            raise ValueError(f"{path}:{n}: not 'mV code': {line!r}") from None
        if not (np.isfinite(v) and 0 <= c < 1 << measure.NBITS):
            raise ValueError(f"{path}:{n}: out of range: {line!r}")
        vin.append(v)
        codes.append(c)
    if len(codes) < 2:
        raise ValueError(f"{path}: fewer than two points")
    return np.array(vin), np.array(codes)


def model_transfer(path, command, corner, sample, out, transfer=None, vdda=None):
    """DNL and INL of a long run, with a ramp's transfer error on top if given. Raises ValueError."""
    run = measure.read_conversions(path)
    lin = measure.dnl_inl_histogram(run.codes)
    dnl_max = float(np.max(np.abs(lin.dnl)))
    inl_max = float(np.max(np.abs(lin.inl)))
    if transfer is not None:
        if not vdda or vdda <= 0:
            raise ValueError("the transfer panel needs the run's VDDA")
        vin, codes = read_transfer(transfer)
        ideal = np.clip(np.floor(512 + 1024 * vin * 1e-3 / (2 * vdda)), 0, 1023)
        fig, (a0, a1, a2) = plt.subplots(3, 1, figsize=(6, 5.4), dpi=100)
        a0.plot(vin, codes - ideal, ".", ms=1.5, color="C2",
                label=f"code - ideal code over a {len(codes)}-point ramp (VDDA {vdda:g} V)")
        a0.set_xlabel("VINP - VINN (mV)", fontsize=7)
        a0.set_ylabel("error (LSB)")
        a0.legend(fontsize=7, loc="upper right")
        a0.set_title(model_title(f"transfer, and code density of {len(run.codes)} conversions", command, corner, sample),
                     fontsize=7)
    else:
        fig, (a1, a2) = plt.subplots(2, 1, figsize=(6, 4), dpi=100, sharex=True)
    a1.plot(lin.dnl_codes, lin.dnl, lw=0.6, label=f"DNL, max |DNL| {dnl_max:.2f} LSB, "
            f"{len(lin.missing)} missing code(s)")
    a1.set_ylabel("DNL (LSB)")
    a1.legend(fontsize=7, loc="upper right")
    a2.plot(lin.inl_codes, lin.inl, lw=0.6, color="C1",
            label=f"INL (end-point line), max |INL| {inl_max:.2f} LSB")
    a2.set_ylabel("INL (LSB)")
    a2.set_xlabel("code")
    a2.set_xlim(0, 1023)
    a2.legend(fontsize=7, loc="upper right")
    if transfer is None:
        a1.set_title(model_title(f"code density of {len(run.codes)} conversions", command, corner, sample),
                     fontsize=7)
    fig.tight_layout()
    fig.savefig(out)
    plt.close(fig)
    return dnl_max, inl_max, lin.missing


def model_sine(path, command, corner, sample, out_spectrum, out_comparisons):
    """Spectrum and comparison histogram of the model's sine."""
    run = measure.read_conversions(path)
    sndr = measure.sndr_db(run.codes, SINE_BIN, SINE_N)
    sfdr = measure.sfdr_db(run.codes, SINE_BIN, SINE_N)
    spec = measure.spectrum_dbfs(run.codes)
    mean = measure.comparisons_mean(run.ncomp)

    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.plot(np.arange(len(spec)) / SINE_N, spec, lw=0.7,
            label=f"SNDR {sndr:.1f} dB (row sndr: >= 55), SFDR {sfdr:.1f} dB")
    ax.set_xlabel("frequency / sampling rate")
    ax.set_ylabel("dBFS (full-scale sine = 0)")
    ax.set_xlim(0, 0.5)
    ax.set_ylim(max(-160.0, float(spec.min()) - 5), 5)
    ax.legend(fontsize=7, loc="upper right")
    ax.set_title(model_title(f"{SINE_N}-point sine at bin {SINE_BIN}, no window", command, corner, sample),
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(out_spectrum)
    plt.close(fig)

    counts = np.bincount(run.ncomp, minlength=measure.MAX_COMPARISONS + 1)[1:]
    fig, ax = plt.subplots(figsize=(6, 4), dpi=100)
    ax.bar(np.arange(1, measure.MAX_COMPARISONS + 1), counts, width=0.8, color="0.6")
    ax.axvline(mean, color="C3", label=f"mean {mean:.2f} (row comparisons: <= 9.4)")
    ax.set_xticks(range(1, measure.MAX_COMPARISONS + 1))
    ax.set_xlabel("comparisons in a conversion")
    ax.set_ylabel(f"conversions (of {len(run.ncomp)})")
    ax.legend(fontsize=7, loc="upper left")
    ax.set_title(model_title(f"comparisons, {SINE_N}-point sine at bin {SINE_BIN}", command, corner, sample),
                 fontsize=7)
    fig.tight_layout()
    fig.savefig(out_comparisons)
    plt.close(fig)
    return sndr, sfdr, mean


def model_plots(argv):
    parser = argparse.ArgumentParser(prog="doc/plots.py", description="the datasheet's model plots")
    parser.add_argument("what", choices=["model-transfer", "model-sine"])
    parser.add_argument("file", type=Path, help='the run\'s file, lines "code ncomp ninv"')
    parser.add_argument("--command", required=True, help="the command that made the file")
    parser.add_argument("--corner", required=True, choices=CORNERS)
    parser.add_argument("--sample", required=True, help="mismatch sample: a number or 'nominal'")
    parser.add_argument("--out", type=Path, default=DOCS, help="folder of the PNGs (default doc/)")
    parser.add_argument("--transfer", type=Path, help="model-transfer: a ramp's file, lines 'mV code'")
    parser.add_argument("--vdda", type=float, help="model-transfer: the run's VDDA in V (with --transfer)")
    args = parser.parse_args(argv)
    if not args.command.strip():
        parser.error("--command is empty")
    if not (args.sample == "nominal" or (args.sample.isdigit() and int(args.sample) >= 1)):
        parser.error(f"--sample must be a positive number or 'nominal', not {args.sample!r}")
    if not args.out.is_dir():
        parser.error(f"--out {args.out}: no such folder")
    names = (args.command, args.corner, args.sample)
    try:
        if args.what == "model-transfer":
            dnl, inl, missing = model_transfer(args.file, *names, args.out / "model_transfer.png",
                                               args.transfer, args.vdda)
            print(f"{args.out / 'model_transfer.png'}: max |DNL| {dnl:.3f} LSB, max |INL| {inl:.3f} LSB, "
                  f"missing codes {missing}")
        else:
            sndr, sfdr, mean = model_sine(args.file, *names, args.out / "model_spectrum.png",
                                          args.out / "model_comparisons.png")
            print(f"{args.out / 'model_spectrum.png'}: SNDR {sndr:.2f} dB, SFDR {sfdr:.2f} dB; "
                  f"{args.out / 'model_comparisons.png'}: mean {mean:.3f} comparisons")
    except ValueError as err:
        sys.exit(f"doc/plots.py {args.what}: {err}")


def main():
    argv = sys.argv[1:]
    if argv and argv[0].startswith("model-"):
        model_plots(argv)
    else:
        signoff_plots(argv)


if __name__ == "__main__":
    main()
