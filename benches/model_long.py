"""model_long bench (a signoff command bench with no rows; `make model-long`): the model's longer
records at one corner and sample, calibrated as the model bench is (benches/calibrate.py):

1. DNL and INL by the code-density method (mikaso.measure.dnl_inl_histogram): HIST_N conversions
   of a sine of HIST_CYCLES periods (no factor in common with HIST_N) that overdrives both ends
   by HIST_OVER of full scale. Prints dnl_max_lsb, dnl_min_lsb, inl_max_lsb, inl_min_lsb and
   missing_codes; writes long_out.txt ("code ncomp ninv" a line) for doc/plots.py model-transfer.
2. SNDR over the input amplitude: the 1024-point sine at bin 137 (as the model bench) at each
   amplitude of AMPLITUDES_DBFS; prints sndr_AMP_db (AMP in dBFS, 'm' for minus) and writes
   sndr_amplitude.txt.
3. The auxiliary flips at the band's edges (design review F5): the same sine at -1 dBFS with both
   flips moved to the band's lower edge A and then to its upper edge A + B of rtl/sar_pkg.sv
   (in the converter's LSB at the line input: g LSB, g the mean of g_p and g_n), the rest of the
   calibration kept; prints sndr_band_low_db, sndr_band_high_db, and the comparisons of each.
4. The transfer: a ramp of RAMP_N inputs from -1.01 to +1.01 of full scale; writes transfer.txt
   ("VINP - VINN in mV, code" a line) for doc/plots.py model-transfer --transfer.
The noise seed is the sample's own. Every figure comes from the model, calibrated by transistor
runs of this corner and sample. Exits non-zero when a calibration run or the model fails.
"""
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
HIST_CYCLES = 1001
HIST_OVER = 0.005
AMPLITUDES_DBFS = [-60, -40, -20, -10, -6, -3, -2, -1, -0.5]
RAMP_N = 8192


def main():
    c = Corner()
    params = calibrate.calibrate(c)
    seed = bench.seed_of(c)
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
    rows = []
    for dbfs in AMPLITUDES_DBFS:
        res = model.run(params, bench.sine_inputs(c.vdd, dbfs=dbfs), seed, bench.TAP, c.dir / "model_amp")
        sndr = measure.sndr_db([r[0] for r in res], bench.BIN, bench.N)
        rows.append((dbfs, sndr))
        print(f"sndr_{str(dbfs).replace('-', 'm').replace('.', 'p')}_db = {sndr:.3f}")
    a, b = model.band(bench.TAP)
    lsb_line_mv = (params["g_p"] + params["g_n"]) / 2 * 2e3 * c.vdd / 1024
    for name, edge in (("low", a), ("high", a + b)):
        moved = dict(params, aux_pos_mv=edge * lsb_line_mv, aux_neg_mv=-edge * lsb_line_mv)
        res = model.run(moved, bench.sine_inputs(c.vdd), seed, bench.TAP, c.dir / "model_band")
        print(f"flips at the band's {name} edge: {edge} LSB = {edge * lsb_line_mv:.3f} mV at the line input")
        print(f"sndr_band_{name}_db = {measure.sndr_db([r[0] for r in res], bench.BIN, bench.N):.3f}")
        print(f"comparisons_band_{name} = {measure.comparisons_mean([r[1] for r in res]):.4f}")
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
