# Mikaso: a 10-bit, 100 kS/s time-domain A-SAR ADC on IHP SG13G2.
# `make sim` and `make test` are the two commands of the README; the rest are recorded runs.
SHELL := /bin/bash
CORNER ?= tt
BLOCK ?= pd
SAMPLE ?= 17
CONFIG := signoff/mikaso.toml

.PHONY: sim mc trim test pytest cosim layout model-sndr band shifter-skew clean

# The whole converter on transistors with the logic co-simulated: eight DC inputs after trim.
sim:
	mkdir -p build
	signoff sim $(CONFIG) adc --corner $(CORNER) | tee build/sim_$(CORNER).log
	@grep -h "^input " build/signoff/mikaso.sim.adc/spec/adc/$(CORNER)/command.log

# 40 fixed-seed mismatch samples of the delay lines, detectors and shifters, before and after trim.
mc:
	@test "$(BLOCK)" = pd || { echo "make mc: only BLOCK=pd has a mismatch bench"; exit 1; }
	signoff sim $(CONFIG) mc_pd --corner $(CORNER) --samples 40

# The production trim on one mismatch sample, each step printed.
trim:
	python3 benches/trim_sample.py $(SAMPLE)

# The up-shifter at the kit's sf and fs processes (design-review F6), recorded in the datasheet.
shifter-skew:
	python3 benches/shifter_skew.py

# The tests: the Python and RTL tests, then the sign-off, whole, on each configuration.
test: pytest
	@for cfg in signoff/*.toml; do \
	  case $$cfg in *.limits.toml) continue;; esac; \
	  start=$$(date +%s); \
	  signoff run $$cfg; status=$$?; \
	  echo "wall time of $$cfg: $$(( $$(date +%s) - start )) s"; \
	  test $$status -eq 0 || exit $$status; \
	done

pytest:
	mkdir -p build
	python3 -m pip install -q --disable-pip-version-check pytest numpy
	python3 -m pytest -q tests

# The logic's shared library for d_cosim (the adc bench builds its own copy in its run folder).
cosim: build/cosim/sar_cosim.so
build/cosim/sar_cosim.so: rtl/sar_pkg.sv rtl/sar_ctrl.sv rtl/sar_cosim.sv
	rm -rf build/cosim && mkdir -p build/cosim
	cd build/cosim && ngspice vlnggen -- --top-module sar_cosim $(addprefix $(CURDIR)/,$^) > vlnggen.log 2>&1
	mv build/cosim/.so $@

layout model-sndr band:
	@echo "make $@: not built yet (listed in signoff/pending)"; exit 1

clean:
	rm -rf build
