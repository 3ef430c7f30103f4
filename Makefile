# ---------------------------------------------------------------------------
# Makefile  simulation, tests and recorded runs of Mikaso
# ---------------------------------------------------------------------------
# `make sim` and `make test` are the README's two commands. The other targets are recorded runs.
SHELL := /bin/bash
# pipefail, so that a run piped into tee still fails
.SHELLFLAGS := -o pipefail -c
CORNER ?= tt
BLOCK ?= pd
SAMPLE ?= 17
CONFIG := signoff/mikaso.toml

.PHONY: sim mc trim test pytest rules crossings plots plots-model logic flow cosim layout model-sndr model-long model-band band shifter-skew dac-fs clean

# ---- converter on transistors ----

# eight DC inputs after trim, logic co-simulated
sim: layout
	mkdir -p build
	signoff sim $(CONFIG) adc --corner $(CORNER) | tee build/sim_$(CORNER).log
	@grep -h "^input " build/signoff/mikaso.sim.adc/spec/adc/$(CORNER)/command.log

# 40 mismatch samples, before and after trim
mc: layout
	@test "$(BLOCK)" = pd || { echo "make mc: only BLOCK=pd has a mismatch bench"; exit 1; }
	signoff sim $(CONFIG) mc_pd --corner $(CORNER) --samples 40

# production trim of one mismatch sample at ss_0v75_0c, each step printed
# Samples 1..SAMPLE are run so that signoff draws sample SAMPLE with the sign-off's seeds. Only
# that sample's log is printed.
trim: layout
	mkdir -p build/signoff
	signoff sim $(CONFIG) mc_pd --corner ss_0v75_0c --samples $(SAMPLE) \
	  --out build/signoff/trim_$(SAMPLE) > build/signoff/trim_$(SAMPLE).log || \
	  { tail -n 5 build/signoff/trim_$(SAMPLE).log; exit 1; }
	@cat build/signoff/trim_$(SAMPLE)/spec/mc_pd/ss_0v75_0c_sample_$(SAMPLE)/command.log

# DAC droop at fs, 0.75 V, 70 C (review R5)
dac-fs: layout
	signoff sim benches/crossings.toml dac --corner fs_0v75_70c --out build/dac_fs

# up-shifter at sf and fs (design-review F6)
shifter-skew:
	signoff sim benches/crossings.toml mc_shift --corner sf_0v75_0c,fs_0v75_0c --at vddd=1.32 \
	  --samples 40 --out build/shifter_skew

# ---- tests and builds ----

# pytest, the drawn core, then each configuration's whole sign-off
# The configurations run side by side, so the core's sign-off fills the cores that the
# converter's last runs leave idle. Each log is printed whole when both have ended.
test: pytest layout rules
	@mkdir -p build; rm -f build/test_*.log build/test_*.status; for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  name=$$(basename $$cfg .toml); \
	  ( start=$$(date +%s); signoff run $$cfg > build/test_$$name.log 2>&1; status=$$?; \
	    echo "wall time of $$cfg: $$(( $$(date +%s) - start )) s" >> build/test_$$name.log; \
	    echo $$status > build/test_$$name.status ) & \
	done; wait; status=0; \
	for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  name=$$(basename $$cfg .toml); \
	  cat build/test_$$name.log; \
	  test "$$(cat build/test_$$name.status 2>/dev/null)" = 0 || status=1; \
	done; exit $$status

# pytest and numpy come from .ci/run
pytest:
	mkdir -p build
	python3 -m pytest -q tests

# datasheet plots from a sign-off run
# matplotlib is installed here because only the plots use it.
PLOTS_RUN ?= build/signoff/mikaso
plots: layout
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py $(PLOTS_RUN)
	python3 doc/plots.py model-sine $(PLOTS_RUN)/spec/model/ss_0v75_0c_sample_1/model_out.txt \
	  --command "signoff run signoff/mikaso.toml, model bench" --corner ss_0v75_0c --sample 1
	$${PYTHON_EXE:-python3} layout/plot.py build/layout/mikaso_core.gds doc/layout.png

# logic library for d_cosim
# The adc bench builds its own copy in its run folder.
cosim: build/cosim/sar_cosim.so
build/cosim/sar_cosim.so: rtl/sar_pkg.sv rtl/sar_ctrl.sv rtl/sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	mv build/cosim/.so $@

# drawn core GDS
layout:
	mkdir -p build/layout
	$${PYTHON_EXE:-python3} layout/mikaso_core.py build/layout/mikaso_core.gds

# LU.b and wide-line spacing, every drawn cell
rules: layout
	$${PYTHON_EXE:-python3} layout/rules.py build/layout/mikaso_core.gds

# ---- model and logic ----

# model sine runs as in the sign-off (rows sndr, comparisons)
MODEL_SAMPLES ?= 8
model-sndr: layout
	signoff sim $(CONFIG) model --corner $(CORNER) --samples $(MODEL_SAMPLES) --out build/model_sndr_$(CORNER) \
	  | tee build/model_sndr_$(CORNER).log
	@grep -h "^sndr_db\|^comparisons_mean" build/model_sndr_$(CORNER)/spec/model/*/command.log

# model DNL/INL and SNDR over amplitude, outside CI
# Two samples are run because signoff sim draws no fewer. The plot is made from sample 1.
LONG_OUT = build/model_long_$(CORNER)
model-long: layout
	signoff sim $(CONFIG) model_long --corner $(CORNER) --samples 2 --out $(LONG_OUT) | tee $(LONG_OUT).log
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py model-transfer $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/long_out.txt \
	  --transfer $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/transfer.txt \
	  --vdda $$(awk '$$1 == "vdda" {print $$2}' $(LONG_OUT)/spec/model_long/$(CORNER)_sample_1/params.txt) \
	  --command "make model-long CORNER=$(CORNER)" --corner $(CORNER) --sample 1

# model at make band's supply and temperature extremes
BAND_MODEL_SAMPLES ?= 4
model-band: layout
	signoff sim $(CONFIG) model --corner ss_0v75_0c --at temp=70 --samples $(BAND_MODEL_SAMPLES) \
	  --out build/model_band_ss_0v75_70c | tee build/model_band_ss_0v75_70c.log
	signoff sim $(CONFIG) model --corner ff_0v85_70c --at temp=0 --samples $(BAND_MODEL_SAMPLES) \
	  --out build/model_band_ff_0v85_0c | tee build/model_band_ff_0v85_0c.log

# logic bench and reset test (rows logic_*)
logic:
	signoff sim $(CONFIG) logic --corner tt

# sar_ctrl through the OpenROAD flow (rows flow_*)
flow:
	signoff sim $(CONFIG) flow --corner tt

# spectrum and comparison plots of make model-sndr's sample SAMPLE
plots-model:
	python3 -m pip install -q --disable-pip-version-check matplotlib
	python3 doc/plots.py model-sine build/model_sndr_ss_0v75_0c/spec/model/ss_0v75_0c_sample_$(SAMPLE)/model_out.txt \
	  --command "make model-sndr CORNER=ss_0v75_0c" --corner ss_0v75_0c --sample $(SAMPLE)

# ---- band and crossings, outside CI ----

# auxiliary band fit (design review F5, R10) and trim drift (R11)
# The band also runs at 0.75 V, 70 C and 0.85 V, 0 C, the two extremes that no corner holds. Each
# run's command and exit status are kept beside its folder, and the fit fails on any failed run.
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

# MOS and passive corner crossings (design review R15)
# The band also runs at ff_0v75_70c, where the core run put the flips in LSB highest. Both records
# keep every run's command and exit status and fail on a failed run.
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
