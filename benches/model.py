# ---------------------------------------------------------------------------
# model.py  calibrated model on a sine at bin 137
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
from corner import Corner  # noqa: E402
from mikaso import measure  # noqa: E402
from mikaso import model  # noqa: E402

N = 1024
BIN = 137
SINE_DBFS = -1.0             # the sine's amplitude below full scale
PHASE = 0.3                  # rad: a sine that starts off zero, so no sample lands on a code edge by symmetry
TAP = calibrate.TAP
NOISE_KEYS = ("noise_mv", "ktc_mv")


def pins(vdda, xs):
    """(vinp, vinn) at common mode VDDA/2 for each differential input VINP - VINN in xs."""
    return [(vdda / 2 + x / 2, vdda / 2 - x / 2) for x in xs]


def sine_inputs(vdda, n=N, cycles=BIN, dbfs=SINE_DBFS, phase=PHASE):
    """(vinp, vinn) of a coherent sine: VINP - VINN = A sin(2 pi cycles k / n + phase), A = VDDA at 0 dBFS."""
    return pins(vdda, measure.sine_inputs(n, vdda * 10 ** (dbfs / 20), 0.0, cycles, phase=phase))


def seed_of(c):
    """The model's noise seed: the sample's own (signoff's), 0 for a run without mismatch."""
    return int(c.seed) if str(c.seed).strip().isdigit() else 0


def write_results(path, results):
    path.write_text("".join(f"{code} {ncomp} {ninv}\n" for code, ncomp, ninv, _ in results))


def main():
    c = Corner()
    params = calibrate.calibrate(c)
    inputs = sine_inputs(c.vdd)
    results = model.run(params, inputs, seed_of(c), TAP, c.dir / "model")
    write_results(c.dir / "model_out.txt", results)
    codes = [r[0] for r in results]

    # the same model with its noise terms at zero
    quiet = dict(params, **{k: 0.0 for k in NOISE_KEYS})
    codes_quiet = [r[0] for r in model.run(quiet, inputs, seed_of(c), TAP, c.dir / "model_quiet")]

    print(f"model: {N}-point sine at bin {BIN}, {SINE_DBFS:g} dBFS, TAP = {TAP:02b}, seed {seed_of(c)}, corner {c.name}")
    sndr = measure.sndr_db(codes, BIN, N)
    print(f"sndr_db = {sndr:.3f}")
    print(f"sfdr_db = {measure.sfdr_db(codes, BIN, N):.3f}")
    print(f"enob = {measure.enob(sndr):.3f}")
    print(f"sndr_noiseless_db = {measure.sndr_db(codes_quiet, BIN, N):.3f}")
    print(f"comparisons_mean = {measure.comparisons_mean([r[1] for r in results]):.4f}")
    print(f"invalid_total = {sum(r[2] for r in results)}")
    print(f"flagged_total = {sum(r[3] for r in results)}")


if __name__ == "__main__":
    try:
        main()
    except calibrate.ERRORS + (model.ModelError, ValueError) as err:
        print(f"model bench error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
