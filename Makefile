# ILOBURSTSAR build and test

PDK_ROOT ?= /opt/pdk
LIBERTY := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__tt_025C_1v80.lib
KIT_CELLS := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))
RTL := rtl/sar_control.sv
COSIM := build/cosim/sar_control_cosim.so
GATES := build/logic/sar_control.sp
LAYOUT := build/layout/cdac.gds build/layout/sample_switch.gds
MODEL := build/model/model_bench
MODEL_SOURCES := $(RTL) model/sar_analog_model.sv model/sar_adc_model.sv model/model_bench.sv

.PHONY: all cosim gates layout model unit-tests review-checks test convert crossings flow bridge-sweep comparator-mismatch datasheet-plots clean

all: cosim gates $(LAYOUT) $(MODEL)

cosim: $(COSIM)
gates: $(GATES)

# Build the d_cosim library
# vlnggen names its output after the first argument that ends in .v, so the wrapper is linked under that name.
$(COSIM): rtl/sar_control_cosim.sv $(RTL)
	rm -rf build/cosim && mkdir -p build/cosim
	ln -s ../../rtl/sar_control_cosim.sv build/cosim/sar_control_cosim.v
	cd build/cosim && ngspice vlnggen sar_control_cosim.v ../../$(RTL) > vlnggen.log 2>&1 || { tail -20 vlnggen.log; exit 1; }
	test -s $@ || { tail -20 build/cosim/vlnggen.log; echo "vlnggen wrote no $@"; exit 1; }

# Synthesise the logic onto kit cells
build/logic/sar_control_gates.v: $(RTL) flow/synth.tcl
	mkdir -p build/logic
	LIBERTY=$(LIBERTY) TMPDIR=/tmp yosys -q -l build/logic/synth.log -c flow/synth.tcl > /dev/null

$(GATES): build/logic/sar_control_gates.v flow/gates_to_spice.tcl
	tclsh flow/gates_to_spice.tcl $< $(KIT_CELLS) sar_control $@

layout: $(LAYOUT)
model: $(MODEL)

# Draw the DAC core in Magic
build/layout/cdac.gds: layout/cdac.tcl
	rm -f $@ && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/cdac.tcl < /dev/null > build/layout/magic.log 2>&1 || { tail -20 build/layout/magic.log; exit 1; }
	test -s $@ || { tail -20 build/layout/magic.log; echo "Magic wrote no $@"; exit 1; }
	grep '^cdac:' build/layout/magic.log

# Draw the sampling switch in Magic
build/layout/sample_switch.gds: layout/sample_switch.tcl
	rm -rf $@ build/layout/sample_switch_cells && mkdir -p build/layout
	magic -dnull -noconsole -rcfile $(PDK_ROOT)/sky130A/libs.tech/magic/sky130A.magicrc layout/sample_switch.tcl < /dev/null > build/layout/sample_switch.log 2>&1 || { tail -20 build/layout/sample_switch.log; exit 1; }
	test -s $@ || { tail -20 build/layout/sample_switch.log; echo "Magic wrote no $@"; exit 1; }
	grep '^sample_switch:' build/layout/sample_switch.log

# Build the real-number model and its testbench
# sar_control.sv carries no timescale, so Verilator is given the model's own.
$(MODEL): $(MODEL_SOURCES) model/random.svh model/parameter_file.svh
	rm -rf build/model && mkdir -p build/model
	verilator --binary --timing -O2 --build-jobs 1 --timescale 1ns/1ps --top-module model_bench -Imodel \
		-Mdir build/model/obj -o ../model_bench $(MODEL_SOURCES) > build/model/verilator.log 2>&1 || { tail -20 build/model/verilator.log; exit 1; }
	test -x $@ || { tail -20 build/model/verilator.log; echo "Verilator wrote no $@"; exit 1; }

unit-tests: $(MODEL)
	python3 -m unittest discover -s tests -p 'test_*.py' -v

# Run every sign-off configuration, whole, then the review's own checks on its logs
test: all unit-tests
	@for config in $(CONFIGS); do echo "signoff run $$config"; signoff run $$config || exit 1; done
	$(MAKE) review-checks

# Check that the DAC, the converter and both Vcm loops reach their operating points with no fallback
LOOP_LOGS := $(foreach bench,vcm_loop vcm_replica_loop,$(foreach corner,tt ss_cold ff_hot,build/signoff/iloburstsar/spec/$(bench)/$(corner)/run.log))
review-checks: all
	signoff sim signoff/iloburstsar.toml cdac_op --corner tt
	python3 analysis/op_check.py build/signoff/iloburstsar.sim.cdac_op/spec/cdac_op/tt/run.log \
		build/signoff/iloburstsar/spec/convert/tt/run.log $(LOOP_LOGS)

# Convert the default inputs at typical and print them against the ideal converter
convert: all
	signoff sim signoff/iloburstsar.toml convert --corner tt
	python3 analysis/line_fit.py --table build/signoff/iloburstsar.sim.convert/spec/convert/tt/run.log

# Run each block's shortest bench at the crossings of the specification's ranges, outside the tests
crossings: all
	tclsh bench/crossings.tcl

# Run the stock OpenROAD flow on the logic and print its figures
flow:
	tclsh flow/run.tcl

# Run the model at every corner with the bridge parasitic at 0, 1 and 2 times its extracted value
bridge-sweep: all
	tclsh model/bridge_sweep.tcl

# Run the comparator alone over 40 mismatch seeds at each corner, outside the tests
# signoff runs a bench's samples on every core it may use, so the runs are held to two cores.
MISMATCH_SAMPLES := 40
MISMATCH_CORES ?= 0,1
MISMATCH_CORNERS := tt ss_cold ff_hot
comparator-mismatch:
	@mkdir -p build/comparator_mismatch
	@for corner in $(MISMATCH_CORNERS); do \
		echo "comparator-mismatch: $$corner, $(MISMATCH_SAMPLES) samples"; \
		taskset -c $(MISMATCH_CORES) signoff sim signoff/iloburstsar.toml comparator_mismatch --corner $$corner \
			--samples $(MISMATCH_SAMPLES) --out build/comparator_mismatch/$$corner > build/comparator_mismatch/$$corner.log 2>&1 \
			|| { tail -20 build/comparator_mismatch/$$corner.log; exit 1; }; \
	done
	python3 analysis/offset_stats.py --samples $(MISMATCH_SAMPLES) \
		$(foreach corner,$(MISMATCH_CORNERS),$(corner)=build/comparator_mismatch/$(corner)/spec/comparator_mismatch)

# Draw the datasheet's plots from the run folders of make test
datasheet-plots:
	python3 doc/datasheet_plots.py
	$(PYTHON_EXE) doc/layout_png.py
	$(PYTHON_EXE) doc/layout_png.py build/layout/sample_switch.gds doc/sample_switch_layout.png

clean:
	rm -rf build
