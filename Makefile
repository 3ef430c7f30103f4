# Mikaso: a 10-bit, 100 kS/s time-domain A-SAR ADC on IHP SG13G2.
# `make sim` and `make test` are the two commands of the README; the rest are recorded runs.
SHELL := /bin/bash
# a recipe that pipes a run into tee fails when the run fails
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
BLOCK ?= pd
SAMPLE ?= 17
CONFIG := signoff/mikaso.toml

.PHONY: sim mc trim test pytest rules crossings plots plots-model logic flow cosim layout model-sndr model-long model-band band shifter-skew dac-fs clean

# The whole converter on transistors with the logic co-simulated: eight DC inputs after trim.
sim: layout
	mkdir -p build
	signoff sim $(CONFIG) adc --corner $(CORNER) | tee build/sim_$(CORNER).log
	@grep -h "^input " build/signoff/mikaso.sim.adc/spec/adc/$(CORNER)/command.log

# 40 fixed-seed mismatch samples of the delay lines, detectors and shifters, before and after trim.
mc: layout
	@test "$(BLOCK)" = pd || { echo "make mc: only BLOCK=pd has a mismatch bench"; exit 1; }
	signoff sim $(CONFIG) mc_pd --corner $(CORNER) --samples 40

# The production trim on one mismatch sample at ss_0v75_0c, each step printed: the sign-off's own
# mismatch bench (mc_pd, the same netlist, extracted core included) on samples 1..SAMPLE, which
# signoff draws with the sign-off's seeds; prints sample SAMPLE's log.
trim: layout
	signoff sim $(CONFIG) mc_pd --corner ss_0v75_0c --samples $(SAMPLE) \
	  --out build/signoff/trim_$(SAMPLE) > build/signoff/trim_$(SAMPLE).log || \
	  { tail -n 5 build/signoff/trim_$(SAMPLE).log; exit 1; }
	@cat build/signoff/trim_$(SAMPLE)/spec/mc_pd/ss_0v75_0c_sample_$(SAMPLE)/command.log

# The DAC's top-node droop at the kit's fs process, 0.75 V, 70 C (review R5), recorded outside CI.
dac-fs:
	python3 benches/dac_fs.py

# The up-shifter at the kit's sf and fs processes (design-review F6), recorded in the datasheet.
shifter-skew:
	python3 benches/shifter_skew.py

# The tests: the Python and RTL tests, the drawn core's GDS (both configurations read it), then the
# sign-off, whole, on each configuration.
test: pytest layout rules
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$cfg; status=$$?; \
	  echo "wall time of $$cfg: $$(( $$(date +%s) - start )) s"; \
	  test $$status -eq 0 || exit $$status; \
	done

# pytest and numpy are installed by .ci/run (README: what the project needs)
pytest:
	mkdir -p build
	python3 -m pytest -q tests

# The datasheet's plots from the last sign-off run (PLOTS_RUN, default the one `make test` leaves):
# the adc and mc_pd figures, the model bench's spectrum and comparison counts at ss_0v75_0c sample
# 1, and the layout; installs matplotlib, which only they use.
PLOTS_RUN ?= build/signoff/mikaso
plots: layout
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py $(PLOTS_RUN)
	python3 doc/plots.py model-sine $(PLOTS_RUN)/spec/model/ss_0v75_0c_sample_1/model_out.txt \
	  --command "signoff run signoff/mikaso.toml, model bench" --corner ss_0v75_0c --sample 1
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/mikaso_core.gds doc/layout.png

# The logic's shared library for d_cosim (the adc bench builds its own copy in its run folder).
cosim: build/cosim/sar_cosim.so
build/cosim/sar_cosim.so: rtl/sar_pkg.sv rtl/sar_ctrl.sv rtl/sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	mv build/cosim/.so $@

# The drawn core: the kit's PCells and straight wires, one klayout.db script; doc/layout.png from it.
layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/mikaso_core.py build/layout/mikaso_core.gds

# The kit's latch-up tie distance (LU.b) and wide-line spacing, on every drawn cell of the core.
rules: layout
	$${PYTHON_EXE:-python3} layout/rules.py build/layout/mikaso_core.gds

# The model on the 1024-point sine at bin 137 (rows sndr and comparisons): eight mismatch samples,
# each calibrated by its own transistor runs (benches/calibrate.py), as the sign-off runs it.
MODEL_SAMPLES ?= 8
model-sndr: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples $(MODEL_SAMPLES) --out build/model_sndr_$(CORNER) \
	  | tee build/model_sndr_$(CORNER).log
	@grep -h "^sndr_db\|^comparisons_mean" build/model_sndr_$(CORNER)/spec/model/*/command.log

# The model's longer records, kept with their failures (recorded runs, outside CI):
#   model-long  DNL/INL by code density (2^17 conversions) and SNDR over the input amplitude, at
#               CORNER, mismatch samples 1 and 2 (benches/model_long.py; signoff sim draws two
#               samples or more), and the plot doc/model_transfer.png from sample 1
#   model-band  the model bench at the two supply/temperature extremes of make band (0.75 V at 70 C,
#               0.85 V at 0 C), BAND_MODEL_SAMPLES samples each
# make plots-model draws doc/model_spectrum.png and doc/model_comparisons.png from make model-sndr's
# sample SAMPLE at ss_0v75_0c.
LONG_OUT = build/model_long_$(CORNER)
model-long: layout
	signoff sim $(CONFIG) model_long --corner $(CORNER) --samples 2 --out $(LONG_OUT) | tee $(LONG_OUT).log
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py model-transfer $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/long_out.txt \
	  --transfer $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/transfer.txt \
	  --vdda $$(awk '$$1 == "vdda" {print $$2}' $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/params.txt) \
	  --command "make model-long CORNER=$(CORNER)" --corner $(CORNER) --sample 1

BAND_MODEL_SAMPLES ?= 4
model-band: layout
	signoff sim $(CONFIG) model --corner ss_0v75_0c --at temp=70 --samples $(BAND_MODEL_SAMPLES) \
	  --out build/model_band_ss_0v75_70c | tee build/model_band_ss_0v75_70c.log
	signoff sim $(CONFIG) model --corner ff_0v85_70c --at temp=0 --samples $(BAND_MODEL_SAMPLES) \
	  --out build/model_band_ff_0v85_0c | tee build/model_band_ff_0v85_0c.log

# The logic's bench (Verilator, around the model) and reset test (Icarus); sar_ctrl through the
# kit's OpenROAD flow, timed at the slow and fast corners with a 5 % derate (rows logic_*, flow_*).
logic:
	signoff sim $(CONFIG) logic --corner tt
flow:
	signoff sim $(CONFIG) flow --corner tt

plots-model:
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py model-sine build/model_sndr_ss_0v75_0c/spec/model/ss_0v75_0c_sample_$(SAMPLE)/model_out.txt \
	  --command "make model-sndr CORNER=ss_0v75_0c" --corner ss_0v75_0c --sample $(SAMPLE)

# The auxiliary band over the whole range (design review F5, R10) and the trim drift (R11): the band
# bench (benches/band.py) at the three locked corners and at the two supply/temperature extremes
# that no corner holds (0.75 V at 70 C, 0.85 V at 0 C), each at VDDD 1.08 and 1.32 V, BAND_SAMPLES
# mismatch samples each; the drift bench (benches/drift.py) at tt; then benches/band_fit.py fits
# A and B for each tap, picks the tap, and writes doc/band.md. Each run's command and exit status
# are kept beside its folder; the fit fails on any missing, unparsed or failed run.
BAND_SAMPLES ?= 8
DRIFT_SAMPLES ?= 8
BAND_JOBS ?= 8
BAND_OUT := build/band
band: layout
	rm -rf $(BAND_OUT) && mkdir -p $(BAND_OUT)
	@run() { out=$(BAND_OUT)/$$1; shift; \
	  cmd="signoff sim $(CONFIG) $$* -j $(BAND_JOBS) --out $$out"; \
	  echo "$$cmd" | tee $$out.cmd; start=$$(date +%s); \
	  $$cmd > $$out.log 2>&1; echo $$? > $$out.status; \
	  echo "  exit $$(cat $$out.status), $$(( $$(date +%s) - start )) s"; }; \
	run corners band --corner tt,ss_0v75_0c,ff_0v85_70c --at vddd=1.08,1.32 --samples $(BAND_SAMPLES); \
	run ss_0v75_70c band --corner ss_0v75_0c --at temp=70 --at vddd=1.08,1.32 --samples $(BAND_SAMPLES); \
	run ff_0v85_0c band --corner ff_0v85_70c --at temp=0 --at vddd=1.08,1.32 --samples $(BAND_SAMPLES); \
	run drift drift --corner tt --samples $(DRIFT_SAMPLES)
	python3 benches/band_fit.py --samples $(BAND_SAMPLES) --doc doc/band.md \
	  $(BAND_OUT)/corners $(BAND_OUT)/ss_0v75_70c $(BAND_OUT)/ff_0v85_0c \
	  --drift $(BAND_OUT)/drift --drift-samples $(DRIFT_SAMPLES)

# The crossings of MOS and passive corners (design review R15), recorded outside CI: vcdl, dac,
# mc_shift and the core at the three crossings of benches/crossings.toml (ff_0v75_70c again at
# VDDD 1.08 V), the top-node gain k there (the adc bench, one input), and the band bench at the
# band's two extremes and at ff_0v75_70c, whose flips in LSB the core run put highest.
# benches/band_fit.py writes doc/band_crossings.md and benches/crossings.py
# doc/crossings.md; both record every run's command and exit status and fail on a failed run.
CROSSINGS := ss_bcs_0v75_0c,ff_wcs_0v85_70c,ff_0v75_70c
CROSS_SHIFT_SAMPLES ?= 40
CROSS_BAND_SAMPLES ?= 8
CROSS_JOBS ?= 3
CROSS_OUT := build/crossings
CROSS_BAND_CONDITIONS := ss_bcs_0v75_0c@70:1.08,ss_bcs_0v75_0c@70:1.32,ff_wcs_0v85_70c@0:1.08
CROSS_BAND_CONDITIONS := $(CROSS_BAND_CONDITIONS),ff_wcs_0v85_70c@0:1.32,ff_0v75_70c:1.08,ff_0v75_70c:1.32
crossings: layout
	rm -rf $(CROSS_OUT) && mkdir -p $(CROSS_OUT)
	@run() { out=$(CROSS_OUT)/$$1; shift; \
	  cmd="$$* --out $$out"; \
	  echo "$$cmd" | tee $$out.cmd; start=$$(date +%s); \
	  $$cmd > $$out.log 2>&1; echo $$? > $$out.status; \
	  echo "  exit $$(cat $$out.status), $$(( $$(date +%s) - start )) s" | tee $$out.time; }; \
	sim="signoff sim benches/crossings.toml"; core="signoff sim benches/crossings_core.toml"; \
	run vcdl $$sim vcdl --corner $(CROSSINGS) -j $(CROSS_JOBS); \
	run vcdl_vddd $$sim vcdl --corner ff_0v75_70c --at vddd=1.08 -j $(CROSS_JOBS); \
	run dac $$sim dac --corner $(CROSSINGS) -j $(CROSS_JOBS); \
	run dac_vddd $$sim dac --corner ff_0v75_70c --at vddd=1.08 -j $(CROSS_JOBS); \
	run core $$core core --corner $(CROSSINGS) -j $(CROSS_JOBS); \
	run core_vddd $$core core --corner ff_0v75_70c --at vddd=1.08 -j $(CROSS_JOBS); \
	run k env MIKASO_ADC_INPUTS=0 MIKASO_ADC_WORKERS=1 $$sim adc --corner $(CROSSINGS) -j $(CROSS_JOBS); \
	run mc_shift $$sim mc_shift --corner $(CROSSINGS) --samples $(CROSS_SHIFT_SAMPLES) -j $(CROSS_JOBS); \
	run band_ss_bcs_0v75_70c $$sim band --corner ss_bcs_0v75_0c --at temp=70 --at vddd=1.08,1.32 \
	  --samples $(CROSS_BAND_SAMPLES) -j $(CROSS_JOBS); \
	run band_ff_wcs_0v85_0c $$sim band --corner ff_wcs_0v85_70c --at temp=0 --at vddd=1.08,1.32 \
	  --samples $(CROSS_BAND_SAMPLES) -j $(CROSS_JOBS); \
	run band_ff_0v75_70c $$sim band --corner ff_0v75_70c --at vddd=1.08,1.32 \
	  --samples $(CROSS_BAND_SAMPLES) -j $(CROSS_JOBS)
	python3 benches/band_fit.py --samples $(CROSS_BAND_SAMPLES) --doc doc/band_crossings.md \
	  --work $(CROSS_OUT)/count --title "auxiliary band at the crossings (\`make crossings\`)" \
	  --conditions $(CROSS_BAND_CONDITIONS) \
	  $(CROSS_OUT)/band_ss_bcs_0v75_70c $(CROSS_OUT)/band_ff_wcs_0v85_0c $(CROSS_OUT)/band_ff_0v75_70c; \
	  status=$$?; python3 benches/crossings.py $(CROSS_OUT) --shift-samples $(CROSS_SHIFT_SAMPLES) \
	  --band-samples $(CROSS_BAND_SAMPLES) --doc doc/crossings.md && exit $$status

clean:
	rm -rf build
