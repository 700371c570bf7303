# adc9 build and test targets

PDK_ROOT ?= /opt/pdk
IVERILOG ?= iverilog
VVP ?= vvp
VERILATOR ?= verilator
YOSYS ?= yosys
NGSPICE ?= ngspice

# Sequencer RTL
RTL_BUILD := build/rtl
RTL_SEQ := rtl/adc_seq.sv
RTL_COSIM := rtl/adc_seq_cosim.sv $(RTL_SEQ)
RTL_LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
RTL_VERILATED := $(RTL_BUILD)/verilator/Vadc_seq__ALL.a

.PHONY: rtl rtl-lint test-rtl rtl-cells cosim-smoke

rtl: $(RTL_BUILD)/adc_seq_cosim.vvp rtl-lint $(RTL_VERILATED)

$(RTL_BUILD):
	mkdir -p $@

# d_cosim loads this image by its path from the project root
$(RTL_BUILD)/adc_seq_cosim.vvp: $(RTL_COSIM) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s adc_seq_cosim -o $@ $(RTL_COSIM)

rtl-lint:
	$(VERILATOR) --lint-only -Wall $(RTL_SEQ)
	$(VERILATOR) --lint-only -Wall --top-module adc_seq_cosim $(RTL_COSIM)

$(RTL_VERILATED): $(RTL_SEQ) | $(RTL_BUILD)
	$(VERILATOR) -Wall --cc --build -Mdir $(RTL_BUILD)/verilator $(RTL_SEQ)

$(RTL_BUILD)/tb_%.vvp: tests/rtl/tb_%.sv $(RTL_SEQ) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_$* -o $@ $< $(RTL_SEQ)

# Real-number model of the converter
MODEL_BUILD := build/model
MODEL_SOURCES := model/adc9_params.sv model/adc9_sha.sv model/adc9_mdac.sv model/adc9_comp.sv \
	model/adc9_bias.sv model/adc9_analog.sv model/adc9_model.sv $(RTL_SEQ)

$(MODEL_BUILD):
	mkdir -p $@

$(MODEL_BUILD)/tb_model.vvp: model/tb_model.sv $(MODEL_SOURCES) | $(MODEL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_model -o $@ $(MODEL_SOURCES) model/tb_model.sv

# Sequencer around the analog model, which loads model/params/ideal.txt from the project root
$(RTL_BUILD)/tb_logic.vvp: tests/rtl/tb_logic.sv $(MODEL_SOURCES) | $(RTL_BUILD)
	$(IVERILOG) -g2012 -Wall -s tb_logic -o $@ $(MODEL_SOURCES) tests/rtl/tb_logic.sv

$(RTL_BUILD)/tb_logic_verilator/Vtb_logic: tests/rtl/tb_logic.sv $(MODEL_SOURCES) | $(RTL_BUILD)
	$(VERILATOR) --binary --timing -j 1 --top-module tb_logic -Mdir $(RTL_BUILD)/tb_logic_verilator \
		$(MODEL_SOURCES) tests/rtl/tb_logic.sv

test-rtl: $(RTL_BUILD)/tb_reset.vvp $(RTL_BUILD)/tb_logic.vvp $(RTL_BUILD)/tb_logic_verilator/Vtb_logic
	$(VVP) -n $(RTL_BUILD)/tb_reset.vvp
	$(VVP) -n $(RTL_BUILD)/tb_logic.vvp
	$(RTL_BUILD)/tb_logic_verilator/Vtb_logic

# Quick cell count in sky130_fd_sc_hd, without the power-gating cells that the flow leaves out
rtl-cells: | $(RTL_BUILD)
	$(YOSYS) -q -p "read_slang $(RTL_SEQ); synth -top adc_seq -flatten; \
		dfflibmap -liberty $(RTL_LIBERTY); opt -purge; \
		abc -liberty $(RTL_LIBERTY) -dont_use *lpflow*; opt_clean; \
		tee -q -o $(RTL_BUILD)/adc_seq_cells.txt stat -liberty $(RTL_LIBERTY)"
	grep -E "^ +[0-9]+ +[0-9.E+]+ cells" $(RTL_BUILD)/adc_seq_cells.txt

cosim-smoke: $(RTL_BUILD)/adc_seq_cosim.vvp
	$(NGSPICE) -b benches/cosim_smoke.sp

# Project tests and the main job
PYTHON ?= python3

.PHONY: setup test convert

setup:
	$(PYTHON) -m pip install --quiet -r requirements.txt
	$(MAKE) rtl

test: rtl
	$(PYTHON) -m pytest -q tests

# convert four DC levels on transistors at the typical corner, printing progress and the codes
convert: rtl layout
	$(PYTHON) benches/convert.py

# OTA gm and tail headroom against input CM at ss, tt and ff (recorded in doc/ota_gm_sweep.rst)
.PHONY: sweep-gm
sweep-gm:
	for corner in ss tt ff; do \
	  signoff sim signoff/adc.toml ota_gm --corner $$corner --schematic || exit 1; \
	  grep "^sweep" build/signoff/adc.sim.ota_gm/spec/ota_gm/$$corner/run.log > build/ota_gm_$$corner.txt; \
	done
	$(PYTHON) benches/gm_table.py build/ota_gm_ss.txt build/ota_gm_tt.txt build/ota_gm_ff.txt > doc/ota_gm_sweep.rst

# Cell benches at tt, ss and ff, recorded in doc/cell_checks.rst (failures too)
.PHONY: cell-checks
cell-checks:
	$(PYTHON) benches/cell_checks.py

# CM feed-forward DC sweep at ss, tt and ff (recorded in doc/ota_cm_dc.rst)
.PHONY: cm-dc
cm-dc:
	for corner in ss tt ff; do \
	  signoff sim signoff/ota.toml ota_cm_dc --corner $$corner --schematic --at probe=1 -j 1 --out build/cm-dc-$$corner || exit 1; \
	done
	$(PYTHON) benches/cm_dc_table.py build/cm-dc-ss/spec/ota_cm_dc/ss_probe_1.0 \
	  build/cm-dc-tt/spec/ota_cm_dc/tt_probe_1.0 build/cm-dc-ff/spec/ota_cm_dc/ff_probe_1.0 > build/ota_cm_dc.rst
	mv build/ota_cm_dc.rst doc/ota_cm_dc.rst

# each block's shortest bench at the crossings of the specification's ranges (recorded in doc/crossings.rst)
.PHONY: crossings
crossings: rtl
	$(PYTHON) benches/cell_checks.py crossings

# OTA core layout from the kit's PCells, and its picture in doc/plots
MAGIC ?= magic
MAGICRC := $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc

.PHONY: layout layout-png

layout: build/gds/ota.gds build/pex/ota.spice

build/gds/ota.gds: layout/ota.tcl
	rm -f $@
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/ota.tcl < /dev/null
	test -s $@

# extracted netlist that the benches simulate, parallel fingers merged
build/pex/ota.spice: build/gds/ota.gds layout/extract.tcl layout/merge_fingers.py
	mkdir -p build/pex
	rm -f $@ build/pex/ota.fingers.spice
	$(MAGIC) -dnull -noconsole -rcfile $(MAGICRC) layout/extract.tcl < /dev/null > build/pex/extract.log 2>&1 || (tail -20 build/pex/extract.log; exit 1)
	$(PYTHON) layout/merge_fingers.py build/pex/ota.fingers.spice $@

layout-png: build/gds/ota.gds
	$(PYTHON) doc/plots/layout_png.py build/gds/ota.gds

# Sequencer through ORFS on sky130hd, printing its routing, slack and power figures
.PHONY: flow
flow:
	$(PYTHON) flow/run.py
