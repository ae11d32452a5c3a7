# Spirec build, tests and sign-off
PYTHON ?= python3
YOSYS ?= yosys
HD_DIR := $(PDK_ROOT)/sky130A/libs.ref/sky130_fd_sc_hd
CELLS_SPICE := $(HD_DIR)/spice/sky130_fd_sc_hd.spice
HD_BLACKBOX := $(HD_DIR)/verilog/sky130_fd_sc_hd__blackbox_pp.v
HD_MODELS := $(HD_DIR)/verilog/primitives.v $(HD_DIR)/verilog/sky130_fd_sc_hd.v
IVERILOG ?= iverilog

.PHONY: all build ctrl layout layout-png test signoff ci eff-tt logic flow eff-transistor r4 blocks \
	trim-corners trim-macro test-exit clock-stop brownout brownout-deep brownout-ungated crossings \
	clkmon model-sweeps eff-worst-phase plot-transient plot-trim-yield clean

all: build

build: ctrl layout

ctrl: build/spice/spirec_ctrl.spice build/ctrl/spirec_ctrl_cosim.vvp build/ctrl/spirec_ctrl_flow.v

build/ctrl/kit_stubs.v: rtl/kit_stubs.py
	mkdir -p build/ctrl
	$(PYTHON) rtl/kit_stubs.py $(CELLS_SPICE) $(HD_BLACKBOX) $@

build/ctrl/spirec_ctrl.raw.spice build/ctrl/spirec_ctrl.v build/ctrl/spirec_ctrl_flow.v &: rtl/spirec_ctrl.sv rtl/synth.tcl build/ctrl/kit_stubs.v
	TMPDIR=/tmp $(YOSYS) -q -l build/ctrl/synth.log -c rtl/synth.tcl

build/spice/spirec_ctrl.spice: build/ctrl/spirec_ctrl.raw.spice rtl/wrap_spice.py rtl/kit_stubs.py rtl/cell_areas.py
	mkdir -p build/spice
	$(PYTHON) rtl/wrap_spice.py $< $(CELLS_SPICE) $@

# gate-level view of the logic for the efficiency bench (d_cosim)
build/ctrl/spirec_ctrl_cosim.vvp: benches/spirec_ctrl_cosim.v build/ctrl/spirec_ctrl.v
	$(IVERILOG) -g2012 -DFUNCTIONAL -DUNIT_DELAY=#1 -s spirec_ctrl_cosim -o $@ $^ $(HD_MODELS)

# drawn comparator core; klayout.db needs KLayout's Python
LAYOUT_PYTHON ?= $(or $(PYTHON_EXE),python3)

layout: build/gds/spirec_cmp.gds

build/gds/spirec_cmp.gds: layout/spirec_cmp.py
	$(LAYOUT_PYTHON) layout/spirec_cmp.py

# picture for the documents, rewritten only on request
layout-png:
	$(LAYOUT_PYTHON) layout/spirec_cmp.py --png

test: build/ctrl/spirec_ctrl.v
	$(PYTHON) -m pytest -q tests

signoff: build
	signoff run signoff/spirec.toml

# README's test command: everything CI runs
ci: build test
	@echo "--- signoff/pending"
	@cat signoff/pending
	signoff run signoff/spirec.toml
	signoff run signoff/spirec_cmp.toml

# main job: the efficiency bench at the typical corner
eff-tt: build
	signoff sim signoff/spirec.toml eff --corner tt

# the logic bench and the OpenROAD flow alone, as the sign-off run has them
logic: ctrl
	signoff sim signoff/spirec.toml logic --corner tt --out build/signoff/logic

flow: ctrl
	signoff sim signoff/spirec.toml flow --corner tt --out build/signoff/flow

# outside CI: the R4 run, the decision bench with the driver enabled and three small
# decisions from a set latch, at every corner; it prints r4_q_dips and r4_gate_rise_v
r4:
	for corner in tt ss_cold ff_hot; do \
	  signoff sim signoff/spirec.toml decide --corner $$corner --at r4=1 \
	    --out build/signoff/r4_$$corner || exit 1; done

# outside CI: eff with the logic on transistors at phase 0, to compare with the gate-level eff
eff-transistor: build
	for corner in tt ss_cold ff_hot; do \
	  signoff sim benches/targets.toml eff_transistor --corner $$corner --at clk_phase=0 \
	    --out build/signoff/eff_transistor_$$corner || exit 1; done

# outside CI: every block bench at the typical corner
BLOCK_BENCHES := cmp_lsb cmp_delay cmp_noise switch_ron adiode_turnoff adiode_r4 tmux por por_iq ctrl_spice passive
blocks: build
	for bench in $(BLOCK_BENCHES); do signoff sim benches/blocks.toml $$bench --corner tt || exit 1; done

# Outside CI, the targets below. Each prints its figures; a failure is a result too.
# Runs that fan out are held to two cores.
TWO_CORES ?= 0,1

# trim bench at the extreme corners, 10 mismatch samples each; a corner whose figures miss a
# row still lets the other run, and the target fails at the end
trim-corners: build
	status=0; for corner in ss_cold ff_hot; do \
	  taskset -c $(TWO_CORES) signoff sim signoff/spirec.toml trim --corner $$corner \
	    --samples 10 -j 2 --out build/signoff/trim_$$corner || status=1; done; exit $$status

# production trim through the whole macro's pins, nominal, beside the trim bench; tt, and
# ff_hot where the trim reach is least
trim-macro: build
	for corner in tt ff_hot; do \
	  signoff sim benches/targets.toml trim_macro --corner $$corner \
	    --out build/signoff/trim_macro_$$corner || exit 1; \
	  signoff sim benches/targets.toml trim_nominal --corner $$corner \
	    --out build/signoff/trim_nominal_$$corner || exit 1; done

# test-mode exit with the source running, in the first input cycle: comparator A under test
# at the peak of inp, the zero crossing and the peak of inn, then B at both peaks, at each corner
TEST_EXIT_CORNERS ?= tt ss_cold ff_hot

test-exit: build
	for corner in $(TEST_EXIT_CORNERS); do \
	  taskset -c $(TWO_CORES) signoff sim benches/targets.toml test_exit --corner $$corner -j 2 \
	    --at exit_phase=0.25,0.5,0.75 --out build/signoff/test_exit_a_$$corner || exit 1; \
	  taskset -c $(TWO_CORES) signoff sim benches/targets.toml test_exit --corner $$corner -j 2 \
	    --at select_b=1 --at exit_phase=0.25,0.75 --out build/signoff/test_exit_b_$$corner \
	    || exit 1; done

# clk stopped low and high inside the on-window of switch A
clock-stop: build
	for corner in ss_cold ff_hot; do \
	  taskset -c $(TWO_CORES) signoff sim benches/targets.toml clock_stop --corner $$corner -j 2 \
	    --at clk_stop_high=0,1 --out build/signoff/clock_stop_$$corner || exit 1; done

# source removed for 1 ms at a loaded rail, ss_cold, load gated by active or not, logic at
# gate level; about 70 CPU-minutes a run. The deep brown-out starts from a 1.02 V rail and
# restores the source after 2.2 ms, once the rail is under the detector's falling threshold.
brownout: build
	signoff sim benches/targets.toml brownout --corner ss_cold --out build/signoff/brownout

brownout-deep: build
	signoff sim benches/targets.toml brownout --corner ss_cold --at vstart=1.02 \
	  --at off_time=0.5u --at on_time=2.2m --out build/signoff/brownout_deep

brownout-ungated: build
	signoff sim benches/targets.toml brownout --corner ss_cold --at load_gated=0 \
	  --out build/signoff/brownout_ungated

# outside CI: every block bench at each crossing corner of benches/blocks.toml, one run at a
# time; a failed run is logged and the rest still run, and the target fails at the end
CROSSINGS := ss_hot ff_cold ff_hot_low ss_cold_rc_low ff_hot_rc_high
crossings: build
	mkdir -p build/crossings
	status=0; for corner in $(CROSSINGS); do for bench in $(BLOCK_BENCHES); do \
	  signoff sim benches/blocks.toml $$bench --corner $$corner > build/crossings/$$bench.$$corner.log 2>&1 || status=1; \
	  grep "^$$bench $$corner" build/crossings/$$bench.$$corner.log || echo "$$bench $$corner: failed"; \
	done; done; exit $$status

# outside CI: the clock monitor's bench at every corner of the lock and of benches/blocks.toml,
# each on its own lowest rail, the start-up detector's falling threshold there
CLKMON_CORNERS := tt:0.889 ss_cold:0.964 ff_hot:0.743 ss_hot:0.744 ff_cold:1.013 \
	ff_hot_low:0.743 ss_cold_rc_low:0.965 ff_hot_rc_high:0.742
clkmon: build
	for pair in $(CLKMON_CORNERS); do corner=$${pair%%:*}; vlow=$${pair##*:}; \
	  signoff sim benches/blocks.toml clkmon --corner $$corner --at vlow=$$vlow \
	    --out build/signoff/clkmon_$$corner || exit 1; done

# outside CI: the model's sweeps at each corner, drawn into doc/model_*.png. The plots need
# matplotlib, which CI does not install (pip install matplotlib).
MODEL_CORNERS := tt ss_cold ff_hot
model-sweeps: build
	for corner in $(MODEL_CORNERS); do \
	  signoff sim benches/targets.toml model_sweeps --corner $$corner \
	    --out build/signoff/model_sweeps_$$corner || exit 1; done
	$(PYTHON) -m spirec.model_plots --out doc \
	  $(foreach corner,$(MODEL_CORNERS),build/signoff/model_sweeps_$(corner)/spec/model_sweeps/$(corner)/sweeps.json)

# outside CI: the transistor eff at the model's worst clock phase, at the operating code and one
# step either side, at each corner; about 40 CPU-minutes in all
eff-worst-phase: build
	for corner in $(MODEL_CORNERS); do \
	  taskset -c $(TWO_CORES) signoff sim benches/targets.toml eff_worst_phase --corner $$corner \
	    -j 2 --at operating_code=16,17,18 --out build/signoff/eff_worst_phase_$$corner \
	    || exit 1; done

# outside CI: the datasheet's one-cycle transient (eff at tt, phase 0) and the model's trim yield
# at tt from the LSB, reach and noise estimate of the block benches. The plots need matplotlib,
# which CI does not install (pip install matplotlib).
plot-transient: build
	signoff sim signoff/spirec.toml eff --corner tt --at clk_phase=0 --out build/plots/eff_tt
	PYTHONPATH=. $(PYTHON) doc/plots/transient.py build/plots/eff_tt/spec/eff/tt_clk_phase_0.0/eff.dat \
	  doc/transient_tt.png "eff bench at tt, phase 0: schematic with the extracted comparator"

plot-trim-yield: build
	mkdir -p build/plots
	signoff sim benches/blocks.toml cmp_lsb --corner tt --out build/plots/cmp_lsb > build/plots/cmp_lsb.log
	signoff sim benches/blocks.toml cmp_noise --corner tt --out build/plots/cmp_noise > build/plots/cmp_noise.log
	PYTHONPATH=. $(PYTHON) doc/plots/trim_yield.py build/plots/cmp_lsb.log build/plots/cmp_noise.log doc/trim_yield.png

clean:
	rm -rf build
