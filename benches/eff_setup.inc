* Source, store, load, pins and analog core of the efficiency benches; the deck adds the logic
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec_core.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks
Vsrc sp inn sin(0 {vdd} {fin})
Rsrc sp rp 10
Vmeas rp inp 0
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store and load, pre-charged
Cstore vout 0 {cstore}
Rload vout 0 {rload}
.ic v(vout)=1.58

* MCU pins, clock delayed by the phase under test; reset held for the first clock cycles
.param clk_delay={clk_phase*500e-9}
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 0
Vtest_sel test_sel_level 0 0
.include $ROOT/benches/macro_pins.inc

* analog core; the deck adds the logic between clk, rst_n, q_a, q_b and the control nets
Xdut inp inn vout 0 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 pad_p pad_n
+ rail_ok active clk_a clk_b rst_a rst_b tsel_a tsel_b q_a q_b clk alive spirec_core

.save v(sp) v(inp) v(inn) i(vmeas) v(vout) v(xdut.xada.gate) v(xdut.xadb.gate)
.tran 20n 150u

* Decisions of a few millivolts need tight time-step control. With the default trtol the
* comparators decided wrongly near the current's zero crossing and the switches chattered.
.options trtol=1 klu

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let vsrc = v(sp) - v(inn)
let iin = i(vmeas)
let gate_a = v(xdut.xada.gate)
let gate_b = v(xdut.xadb.gate)
wrdata eff.dat vsrc v(inp) v(inn) iin v(vout) gate_a gate_b
.endc
