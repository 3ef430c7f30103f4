# ---------------------------------------------------------------------------
# model_long.py  the model's longer records at one corner
# ---------------------------------------------------------------------------
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "benches"))

import calibrate  # noqa: E402
import model as bench  # noqa: E402   (benches/model.py: the sine and the seed)
from corner import Corner  # noqa: E402
from mikaso import measure, model  # noqa: E402

HIST_N = 1 << 17
HIST_CYCLES = 1001          # no factor in common with HIST_N
HIST_OVER = 0.005           # overdrive of both ends, of full scale
AMPLITUDES_DBFS = [-60, -40, -20, -10, -6, -3, -2, -1, -0.5]
RAMP_N = 8192


def main():
    c = Corner()
    params = calibrate.calibrate(c)
    seed = bench.seed_of(c)

    # code density
    x = measure.sine_inputs(HIST_N, c.vdd * (1 + HIST_OVER), 0.0, HIST_CYCLES, phase=0.1)
    results = model.run(params, bench.pins(c.vdd, x), seed, bench.TAP, c.dir / "model_hist")
    bench.write_results(c.dir / "long_out.txt", results)
    lin = measure.dnl_inl_histogram([r[0] for r in results])
    print(f"model, code density: {HIST_N} conversions, {HIST_CYCLES} periods, "
          f"{100 * HIST_OVER:g} % beyond full scale, corner {c.name}, seed {seed}")
    print(f"dnl_max_lsb = {max(lin.dnl):.3f}")
    print(f"dnl_min_lsb = {min(lin.dnl):.3f}")
    print(f"inl_max_lsb = {max(lin.inl):.3f}")
    print(f"inl_min_lsb = {min(lin.inl):.3f}")
    print(f"missing_codes = {len(lin.missing)}")

    # SNDR over the input amplitude
    rows = []
    for dbfs in AMPLITUDES_DBFS:
        res = model.run(params, bench.sine_inputs(c.vdd, dbfs=dbfs), seed, bench.TAP, c.dir / "model_amp")
        sndr = measure.sndr_db([r[0] for r in res], bench.BIN, bench.N)
        rows.append((dbfs, sndr))
        print(f"sndr_{str(dbfs).replace('-', 'm').replace('.', 'p')}_db = {sndr:.3f}")

    # both auxiliary flips at each edge of the band
    a, b = model.band(bench.TAP)
    lsb_line_mv = (params["g_p"] + params["g_n"]) / 2 * 2e3 * c.vdd / 1024
    for name, edge in (("low", a), ("high", a + b)):
        moved = dict(params, aux_pos_mv=edge * lsb_line_mv, aux_neg_mv=-edge * lsb_line_mv)
        res = model.run(moved, bench.sine_inputs(c.vdd), seed, bench.TAP, c.dir / "model_band")
        print(f"flips at the band's {name} edge: {edge} LSB = {edge * lsb_line_mv:.3f} mV at the line input")
        print(f"sndr_band_{name}_db = {measure.sndr_db([r[0] for r in res], bench.BIN, bench.N):.3f}")
        print(f"comparisons_band_{name} = {measure.comparisons_mean([r[1] for r in res]):.4f}")

    # transfer ramp and records
    ramp = [c.vdd * 1.01 * (2 * k / (RAMP_N - 1) - 1) for k in range(RAMP_N)]
    res = model.run(params, bench.pins(c.vdd, ramp), seed, bench.TAP, c.dir / "model_ramp")
    (c.dir / "transfer.txt").write_text(
        "# VINP - VINN (mV), code: model, ramp, corner %s, seed %d\n" % (c.name, seed)
        + "".join(f"{1e3 * v:.4f} {r[0]}\n" for v, r in zip(ramp, res)))
    (c.dir / "sndr_amplitude.txt").write_text(
        "# input amplitude (dBFS), SNDR (dB): model, corner %s, seed %d\n" % (c.name, seed)
        + "".join(f"{a:g} {s:.3f}\n" for a, s in rows))


if __name__ == "__main__":
    try:
        main()
    except calibrate.ERRORS + (model.ModelError, ValueError) as err:
        print(f"model_long bench error: {err}", file=sys.stderr, flush=True)
        sys.exit(1)
