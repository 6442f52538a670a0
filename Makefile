CELLS := bias lsbias ls lsx sw swy xcal ota cmfb quad_in quad_out dac cmp lsup lsdn
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
BUILD := build
NETLISTS := $(CELLS:%=$(BUILD)/netlist/%.spice)
PYTHON ?= python3

.PHONY: all netlists rtl layout extract flow test signoff plots crossings cal-ends draws clean

all: netlists rtl layout extract

netlists: $(NETLISTS) $(BUILD)/netlist/core.spice

rtl: $(BUILD)/rtl/kerquad_sar.vvp

$(BUILD)/rtl/kerquad_sar.vvp: rtl/kerquad_sar_cosim.sv rtl/kerquad_sar.sv
	@mkdir -p $(@D)
	iverilog -g2012 -Wall -o $@ $^

# the SAR through the kit's stock OpenROAD flow, from a clean work folder; wall time in wall_s
FLOW_WORK := $(abspath $(BUILD)/flow)
FLOW_FINAL := $(FLOW_WORK)/results/ihp-sg13g2/kerquad_sar/base/6_final.odb
FLOW_CORES ?= 2

flow: $(FLOW_FINAL)

$(FLOW_FINAL): rtl/kerquad_sar.sv $(wildcard flow/*)
	rm -rf $(FLOW_WORK)
	@mkdir -p $(FLOW_WORK)
	start=$$(date +%s) && \
	$(MAKE) -C $(FLOW_HOME) DESIGN_CONFIG=$(abspath flow/config.mk) WORK_HOME=$(FLOW_WORK) NUM_CORES=$(FLOW_CORES) > $(FLOW_WORK)/flow.log 2>&1 && \
	echo $$(( $$(date +%s) - start )) > $(FLOW_WORK)/wall_s || { tail -n 40 $(FLOW_WORK)/flow.log; exit 1; }
	test -s $@

test:
	$(PYTHON) -m pytest -q tests

# the SAR's self-checking bench and reset test in Icarus; logs in build/logic
.PHONY: logic
logic:
	$(PYTHON) -m kerquad.logic

signoff: all
	signoff run signoff/kerquad.toml

# xschem comments out the top .subckt; restore it so the netlist can be included
$(BUILD)/netlist/%.spice: cells/%.sch
	@mkdir -p $(@D) $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o $(abspath $(@D)) -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' $(@D)/$*.raw.spice > $@
	rm -f $(@D)/$*.raw.spice

# core with its four children, the schematic that the drawn core is matched against
CORE_CHILDREN := $(BUILD)/netlist/ota.spice $(BUILD)/netlist/cmfb.spice $(BUILD)/netlist/quad_in.spice $(BUILD)/netlist/quad_out.spice
$(BUILD)/netlist/core.spice: $(CORE_CHILDREN) spice/core.spice
	cat $^ > $@

# core drawn by the kit's Magic generators
layout: $(BUILD)/layout/core.gds

$(BUILD)/layout/core.gds: layout/core.tcl
	@mkdir -p $(@D)
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/core.tcl < /dev/null
	test -s $@

# the drawn core extracted with its parallel fingers merged, the netlist that signoff takes;
# Magic writes its capacitors in a varying order, so they are put in one fixed order
extract: $(BUILD)/extract/core.spice

$(BUILD)/extract/core.spice: $(BUILD)/layout/core.gds layout/extract.tcl spice/core.spice scripts/sort_caps.py
	rm -f $@
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc layout/extract.tcl < /dev/null
	test -s $@
	$(PYTHON) scripts/sort_caps.py $@

# datasheet plots, from a signoff sim of the static, cal, bw and noise benches at tt
plots: all
	signoff sim signoff/kerquad.toml static --corner tt
	signoff sim signoff/kerquad.toml cal --corner tt --samples 0
	signoff sim signoff/kerquad.toml bw --corner tt --samples 0
	signoff sim signoff/kerquad.toml noise --corner tt --samples 0
	$(PYTHON) scripts/plots.py $(BUILD)/signoff doc/img

# block benches at the crossings, two ngspice runs at a time; the table lands in build/crossings
crossings: netlists
	$(PYTHON) scripts/crossing.py -j 2

# calibration with an offset near each end of the trim range, at ss_cold; results in build/cal_ends/spec
cal-ends: all
	signoff sim benches/cal_ends.toml cal_ends_low cal_ends_high --corner ss_cold -j 2 --out $(BUILD)/cal_ends

# 200 mismatch draws of the calibration through the model, fitted by the model bench at tt
draws: netlists extract
	signoff sim signoff/kerquad.toml model --corner tt -j 1 --out $(BUILD)/draws
	$(PYTHON) -m kerquad.draws $(BUILD)/draws/spec/model/tt/model_parameters.json --draws 200 --seed 1

clean:
	rm -rf $(BUILD)
