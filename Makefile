# Donacyc build
export PDK := ihp-sg13g2
XSCHEMRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/xschem/xschemrc
CELLS := bootstrap_switch ota mdac_cap comparator bias
NETLISTS := $(CELLS:%=build/netlist/%.spice)
CONFIGS := $(filter-out %.limits.toml,$(wildcard signoff/*.toml))

.PHONY: all build netlists layout test test-scripts check signoff pending characterise converter

# Calibrate and convert three DC levels at tt, printing each code as it arrives
all: build
	tclsh scripts/demo.tcl

# Block checks that no row covers: comparator delay, switch tracking, OTA gain, at every corner
characterise: build
	@for bench in comparator_delay bootstrap_track ota_gain; do \
	  for corner in tt ss_hot ss_cold ff_hot; do \
	    signoff sim benches/long_runs.toml $$bench --corner $$corner; \
	  done; \
	done

# Every whole-converter bench in full, outside CI: the converter at every corner, sine at tt and
# the ten mismatch samples of alpha, side by side (hours)
converter: build
	@for corner in tt ss_hot ss_cold ff_hot; do \
	  signoff sim benches/long_runs.toml converter --corner $$corner --out build/signoff/long_converter_$$corner & \
	done; \
	signoff sim benches/long_runs.toml sine --corner tt --out build/signoff/long_sine & \
	signoff sim benches/long_runs.toml alpha --corner tt --out build/signoff/long_alpha & \
	wait

# Each block bench once at the crossings of the ranges, one run at a time (about an hour)
CROSSING_BENCHES := startup pd_current comparator_delay bootstrap_track ota_gain phase_gen \
                    sampling_cm calswitch warmup settling stability
CROSSING_CORNERS := ff_low ss_cold_bcs ff_hot_wcs
COMMON_MODE_CORNERS := tt tt_cm_high tt_cm_low ss_cold ss_cold_cm_high ss_cold_cm_low

.PHONY: crossings

# Keep going after a failed run, so that every crossing gets its line, and fail at the end
crossings: netlists
	@mkdir -p build/crossings
	@rm -f build/crossings/*.log build/crossings/summary.txt
	@status=0; for bench in $(CROSSING_BENCHES); do \
	  corners="$(CROSSING_CORNERS)"; \
	  if [ $$bench = sampling_cm ]; then corners="$$corners $(COMMON_MODE_CORNERS)"; fi; \
	  for corner in $$corners; do \
	    log=build/crossings/$$bench.$$corner.log; \
	    echo "== $$bench at $$corner, started $$(date -u '+%Y-%m-%d %H:%M UTC')"; \
	    if signoff sim benches/crossings.toml $$bench --corner $$corner \
	      --out build/signoff/donacyc_crossings.$$bench.$$corner > $$log 2>&1; then \
	      result=ran; \
	    else \
	      result="failed, see $$log"; status=1; \
	    fi; \
	    grep -e "^$$bench $$corner:" -e '^row ' $$log; \
	    echo "$$bench $$corner $$result" >> build/crossings/summary.txt; \
	    grep -e "^$$bench $$corner:" -e '^row ' $$log | sed 's/^/  /' >> build/crossings/summary.txt; \
	  done; \
	done; \
	echo "== summary"; cat build/crossings/summary.txt; exit $$status

build: netlists rtl layout

netlists: $(NETLISTS)

test: build test-scripts test-logic synth

test-scripts:
	tclsh tests/run.tcl

# Tests, then every sign-off configuration, then the open items
check: test signoff pending

signoff: build
	@status=0; for config in $(CONFIGS); do \
	  echo "== signoff run $$config"; signoff run $$config || status=1; \
	done; exit $$status

pending:
	@echo "== signoff/pending"
	@cat signoff/pending

# Netlist each leaf cell as a subcircuit
build/netlist/%.spice: xschem/%.sch
	@mkdir -p build/netlist $(HOME)/.xschem
	xschem -n -s -q -x --rcfile $(XSCHEMRC) --tcl 'set undo_type memory' -o build/netlist -N $*.raw.spice $<
	sed -e 's/^\*\*\.subckt/.subckt/' -e 's/^\*\*\.ends/.ends/' -e '/^\.end$$/d' build/netlist/$*.raw.spice > $@
	rm -f build/netlist/$*.raw.spice

# Draw each cell with its Magic script; the device generators' cells stay in memory
MAGICRC := $(PDK_ROOT)/ihp-sg13g2/libs.tech/magic/ihp-sg13g2.magicrc
LAYOUTS := ota mdac_cap

layout: $(LAYOUTS:%=build/layout/%.gds)

build/layout/%.gds: layout/%.tcl layout/extblock.py
	@mkdir -p build/layout/$*
	rm -f $@ build/layout/$*/$*.gds
	cd build/layout/$* && magic -dnull -noconsole -rcfile $(MAGICRC) ../../../layout/$*.tcl < /dev/null > magic.log 2>&1
	@grep "DRC errors in Magic" build/layout/$*/magic.log
	klayout -zz -r layout/extblock.py -rd source=build/layout/$*/$*.gds -rd target=$@

# Logic: cosim build, Icarus tests and the Yosys cell count
LOGIC_RTL := rtl/donacyc_pkg.sv rtl/donacyc_multiplier.sv rtl/donacyc_coefficients.sv \
             rtl/donacyc_sequencer.sv rtl/donacyc_engine.sv rtl/donacyc_logic.sv
LOGIC_TESTS := donacyc_reset_tb donacyc_logic_tb donacyc_iteration_tb donacyc_cosim_tb

.PHONY: rtl test-logic synth

rtl: build/rtl/donacyc_cosim.vvp

build/rtl/donacyc_cosim.vvp: $(LOGIC_RTL) rtl/donacyc_cosim.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s donacyc_cosim -o $@ $^

build/rtl/donacyc_cosim_tb.vvp: $(LOGIC_RTL) rtl/donacyc_cosim.sv tests/logic/donacyc_cosim_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s donacyc_cosim_tb -o $@ $^

build/rtl/%.vvp: $(LOGIC_RTL) tests/logic/%.sv tests/logic/donacyc_reference.svh
	@mkdir -p build/rtl
	iverilog -g2012 -I tests/logic -s $* -o $@ $(filter %.sv,$^)

# Long model records outside CI, each corner through its own block runs, results in build/model/:
# the calibrated DC transfer (INL and DNL of every code from a slow ramp, with noise) and the
# spectrum of a 16384-point tone
MODEL_CORNERS ?= tt ss_hot ss_cold ff_hot

.PHONY: model-linearity model-spectrum

model-linearity: netlists layout
	tclsh scripts/model_long.tcl linearity $(MODEL_CORNERS)

model-spectrum: netlists layout
	tclsh scripts/model_long.tcl spectrum $(MODEL_CORNERS)

# Real-number model with the logic, compiled wherever a run folder asks for its testbench
MODEL_RTL := $(LOGIC_RTL) rtl/model/donacyc_analog_model.sv rtl/model/donacyc_model.sv

%/donacyc_model_bench.vvp: $(MODEL_RTL) rtl/model/donacyc_model_bench.sv
	@mkdir -p $(@D)
	iverilog -g2012 -s donacyc_model_bench -o $@ $^

# Spread of the committed set over 20 noise seeds, one round and 16, on a model bench run at ss_hot
.PHONY: model-spread

model-spread: netlists layout
	signoff sim signoff/donacyc.toml model --corner ss_hot --out build/signoff/model_spread
	tclsh scripts/model_spread.tcl build/signoff/model_spread/spec/model/ss_hot

# Datasheet plots, each from a named run: the model's long records at ss_hot (make
# model-spectrum model-linearity MODEL_CORNERS=ss_hot), the settling bench at ss_cold and the
# converter bench at tt, which these rules run when their folders are missing
.PHONY: plots testbench

SPECTRUM_RUN := build/signoff/model_spectrum_ss_hot/spec/model_spectrum/ss_hot
LINEARITY_RUN := build/signoff/model_linearity_ss_hot/spec/model_linearity/ss_hot
SETTLING_RUN := build/signoff/plot_settling/spec/settling/ss_cold
CONVERTER_RUN := build/signoff/plot_converter/spec/converter/tt

$(SETTLING_RUN)/settling.txt: | build
	signoff sim signoff/donacyc.toml settling --corner ss_cold --out build/signoff/plot_settling

$(CONVERTER_RUN)/vout.dat: | build
	signoff sim signoff/donacyc.toml converter --corner tt --out build/signoff/plot_converter

plots: $(SETTLING_RUN)/settling.txt $(CONVERTER_RUN)/vout.dat
	tclsh scripts/datasheet_data.tcl spectrum $(SPECTRUM_RUN) $(SPECTRUM_RUN)/plot_spectrum.txt
	tclsh scripts/datasheet_data.tcl transfer $(LINEARITY_RUN) $(LINEARITY_RUN)/plot_transfer.txt
	tclsh scripts/datasheet_data.tcl inl $(LINEARITY_RUN) $(LINEARITY_RUN)/plot_inl.txt
	tclsh scripts/plots.tcl spectrum $(SPECTRUM_RUN)/plot_spectrum.txt
	tclsh scripts/plots.tcl transfer $(LINEARITY_RUN)/plot_transfer.txt $(LINEARITY_RUN)/plot_inl.txt
	tclsh scripts/plots.tcl settling $(SETTLING_RUN)
	tclsh scripts/plots.tcl wake $(CONVERTER_RUN)

# The testbench of views/README.md in plain ngspice
testbench: netlists rtl
	@mkdir -p build/views
	cd build/views && ln -sfn ../.. '$$root' && rm -f logic.log && \
	  SPICE_USERINIT_DIR=../../views ngspice -b ../../views/donacyc_tb.sp

# Logic bench around the model, after the reset test
LOGIC_BENCH := build/rtl/donacyc_logic_bench_tb.vvp

.PHONY: logic-bench

$(LOGIC_BENCH): $(MODEL_RTL) tests/logic/donacyc_logic_bench_tb.sv
	@mkdir -p build/rtl
	iverilog -g2012 -s donacyc_logic_bench_tb -o $@ $^

logic-bench: build/rtl/donacyc_reset_tb.vvp $(LOGIC_BENCH)
	vvp -n build/rtl/donacyc_reset_tb.vvp
	vvp -n $(LOGIC_BENCH) +model_params=tests/cases/logic_bench_params.txt

# Run every test even after a failure, and fail at the end
test-logic: $(LOGIC_TESTS:%=build/rtl/%.vvp)
	@rm -f build/rtl/logic.log
	@status=0; for test in $(LOGIC_TESTS); do \
	  echo "== $$test"; (cd build/rtl && vvp -n $$test.vvp) || status=1; \
	done; exit $$status

synth:
	@mkdir -p build/rtl
	yosys -q -l build/rtl/synth.log -p "read_slang $(LOGIC_RTL); synth -top donacyc_logic; tee -q -o build/rtl/synth_stat.txt stat"
	@awk '/ cells$$/ { print "cells = " $$1; exit }' build/rtl/synth_stat.txt
