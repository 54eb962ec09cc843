# clkgen: RTL -> sg13g2_stdcell gate-level netlist -> ngspice subcircuit of kit cells.
#   make -C rtl netlist [ROT1=n1] [ROT3=n3]   writes ../build/clkgen/clkgen.v and clkgen.spice
#   make -C rtl rot                           prints the rotation in force: ROT1 ROT3
#   make -C rtl routed                        the routed netlist (flow.sh): clkgen_routed.v, .spice
# ROT1, ROT3: up-converter rotation in whole slots for mode 0 (k = 1) and mode 1 (k = 3).

PDK_ROOT ?= /opt/pdk
STDCELL  := $(PDK_ROOT)/ihp-sg13g2/libs.ref/sg13g2_stdcell
LIB      := $(STDCELL)/lib/sg13g2_stdcell_typ_1p20V_25C.lib
KITSPICE := $(STDCELL)/spice/sg13g2_stdcell.spice
ROT1     ?= 0
ROT3     ?= 2
OUT      := ../build/clkgen
YOSYS    ?= yosys
PYTHON   ?= python3

.PHONY: netlist rot routed clean
netlist: $(OUT)/clkgen.spice

# the rotation in force (benches read it, so that they check the netlist that was built)
rot:
	@echo $(ROT1) $(ROT3)

# The rotation is part of the netlist: a change of ROT1/ROT3 rebuilds it.
$(OUT)/rot.$(ROT1).$(ROT3):
	@mkdir -p $(OUT)
	@rm -f $(OUT)/rot.*
	@touch $@

$(OUT)/mos_area.lib: moslib.py v2spice.py
	@mkdir -p $(OUT)
	$(PYTHON) moslib.py $(LIB) $(KITSPICE) $@

$(OUT)/clkgen.v: clkgen.sv synth.tcl $(OUT)/rot.$(ROT1).$(ROT3) $(OUT)/mos_area.lib
	TMPDIR=/tmp LIB=$(LIB) MOSLIB=$(OUT)/mos_area.lib SRC=clkgen.sv OUT=$@ ROT1=$(ROT1) ROT3=$(ROT3) \
	  $(YOSYS) -q -l $(OUT)/yosys.log -c synth.tcl

$(OUT)/clkgen.spice: $(OUT)/clkgen.v v2spice.py
	$(PYTHON) v2spice.py $< $(KITSPICE) $@ | tee $(OUT)/mos.txt

# routed by the stock OpenROAD flow (flow.sh; its figures in $(OUT)/flow.log)
routed: $(OUT)/clkgen_routed.v
$(OUT)/clkgen_routed.v: clkgen.sv flow.sh $(wildcard flow/*) v2spice.py $(OUT)/rot.$(ROT1).$(ROT3)
	cd .. && bash rtl/flow.sh > build/clkgen/flow.log 2>&1 || { tail -5 build/clkgen/flow.log; exit 1; }

clean:
	rm -rf $(OUT)
