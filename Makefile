# rodeo-null: build, main job, tests and sign-off.
#   make notch     the main job: the whole canceler's fLO notch at typical (prints rej_db)
#   make test      the project's tests (what .ci/run calls)
#   make signoff   signoff run on every configuration in signoff/ (long: the whole-circuit corners)
# The two README commands (make notch, make test) do all set-up on a fresh machine.

PYTHON  ?= python3
SIGNOFF ?= signoff
CONFIG  := signoff/rodeo.toml

.PHONY: all setup netlist layout png gmid notch notch3 gain40 stab startup clk_margin test signoff count clean \
	blocker gain40_400 notch3_400 dr2_cmstep dr3_entoggle mm_range gain40_ss_cold crossed rot3_sweep

all: netlist layout

# Python packages the tests import (the tools themselves are the machine's: ngspice, yosys, iverilog).
setup: build/.setup
build/.setup:
	@mkdir -p build
	@for t in ngspice yosys iverilog vvp $(SIGNOFF); do command -v $$t >/dev/null || \
	  { echo "setup: required tool '$$t' is not on PATH" >&2; exit 1; }; done
	@$(PYTHON) -c 'import pytest' 2>/dev/null || $(PYTHON) -m pip install --quiet pytest
	@touch $@

# The clock generator: SystemVerilog -> sg13g2_stdcell -> ngspice subcircuit (build/clkgen/).
# The up rotation per mode (ROT1, ROT3) is rtl/Makefile's default unless given: make ROT3=2 ...
netlist: setup
	$(MAKE) -C rtl netlist

# dcore drawn (layout/dcore.py, KLayout with the kit's PCells), extracted by Magic through signoff,
# and its parallel fingers merged for the benches (build/extracted/dcore_sim.spice).
KLAYOUT_PATH ?= $(PDK_ROOT)/ihp-sg13g2/libs.tech/klayout
PYTHON_EXE ?= python3
layout: build/extracted/dcore_sim.spice
build/layout/dcore.gds: layout/dcore.py cells/dcore.spice
	KLAYOUT_PATH=$(KLAYOUT_PATH) $(PYTHON_EXE) layout/dcore.py cells/dcore.spice $@
build/extracted/dcore_sim.spice: build/layout/dcore.gds scripts/pex_merge.py
	$(SIGNOFF) extract layout/extract.toml dcore
	$(PYTHON) scripts/pex_merge.py build/extracted/dcore.spice $@

# the layout's picture in doc/ (committed; its generator is scripts/layout_png.py)
png: layout
	$(PYTHON_EXE) scripts/layout_png.py build/layout/dcore.gds doc/dcore_layout.png

# gm/ID tables of the kit's sg13_lv devices (committed in sizing/tables, generated here).
gmid:
	$(PYTHON) sizing/gmid.py

# One whole-circuit bench at typical, as the sign-off runs it.
notch notch3 gain40 stab startup clk_margin: netlist layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0

# Whole-circuit runs of the design review, recorded in the README (not rows; outside CI).
blocker gain40_400 notch3_400 dr2_cmstep dr3_entoggle: netlist layout
	$(SIGNOFF) sim $(CONFIG) $@ --corner tt --samples 0 --out build/runs/$@
gain40_ss_cold: netlist layout
	$(SIGNOFF) sim $(CONFIG) gain40 --corner ss_cold --samples 0 --out build/runs/$@
# two mismatch samples over 2 us (second review, case 4); the sign-off runs no fewer than two
mm_range: netlist layout
	$(SIGNOFF) sim $(CONFIG) mm_range --corner tt --samples 2 -j 2 --out build/runs/mm_range

# ROT3 from all eight rotations: one notch3 run at tt each (DR14), JOBS at once
rot3_sweep: netlist
	bash scripts/rot_sweep.sh

# Crossed corners (issue 2): the shortest bench of each block at the crossings of
# benches/crossed.toml, one after the other; each run's figures go to build/crossed/BENCH_CORNER.log.
CROSSED_BENCHES ?= bias_start fsgen fbgm_lin amp_a tia_stab up_path dcore_bb clk_margin
CROSSED_CORNERS ?= x_ss_cold_hv x_ff_hot_lv x_ss_hot_bcs x_ss_cold_bcs x_ff_cold_wcs
crossed: netlist layout
	@mkdir -p build/crossed
	@for b in $(CROSSED_BENCHES); do for c in $(CROSSED_CORNERS); do \
	  $(SIGNOFF) sim benches/crossed.toml $$b --corner $$c --out build/crossed/$${b}_$$c \
	    > build/crossed/$${b}_$$c.log 2>&1 || { echo "crossed: $$b at $$c failed"; exit 1; }; \
	  head -1 build/crossed/$${b}_$$c.log; done; done

# pytest: the model (harmonic transfer matrix) and the benches' post scripts; then the clock
# generator's DR5 sweep on its gate-level netlist (Icarus), which must find no failing point.
test: setup netlist layout
	$(PYTHON) -m pytest -q tests
	bash tests/clkgen/run.sh dr5 | tee build/clkgen/dr5.log
	grep -qx 'dr5_fails = 0' build/clkgen/dr5.log

signoff: netlist layout
	@for c in signoff/*.toml; do case $$c in *.limits.toml) continue;; esac; \
	  echo "== $(SIGNOFF) run $$c"; $(SIGNOFF) run $$c || exit $$?; done

# MOS instances of the flattened whole circuit, as the notch bench simulates it.
count: netlist layout
	$(PYTHON) scripts/mos_count.py benches/notch.sp

clean:
	rm -rf build
