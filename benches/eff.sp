eff: whole macro, harvester source through 10 Ohm into a 1 uF store with a 1.6 kOhm load
* The condition is repeated in the post-processing command of signoff/spirec.toml.
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec.spice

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

* MCU pins through their output resistance
Vclk clk_src 0 pulse(0 1.8 {clk_phase*500e-9} 2n 2n 248n 500n)
Rclk clk_src clk 1k
* Time-step hints: breakpoints 1.0 to 1.75 ns after every clock edge. The kit's cell netlists
* carry no junction areas, and with the default step the flops' pass gates overlap at an edge
* and data races through. The hints are not connected to the macro.
Vhint hint 0 pulse(0 1 {clk_phase*500e-9 + 1e-9} 0.25n 0.25n 0.25n 250n)
Rhint hint 0 1k
Vrst_n rst_n_src 0 pwl(0 0 2u 0 2.002u 1.8)
Rrst_n rst_n_src rst_n 1k
Rtest_en test_en 0 1k
Rtest_sel test_sel 0 1k
Rpad_p pad_p 0 1Meg
Rpad_n pad_n 0 1Meg

* operating code 17 on both comparators: tied high to the rail, low to ground
Vta0 ta0 vout 0
Vta1 ta1 0 0
Vta2 ta2 0 0
Vta3 ta3 0 0
Vta4 ta4 vout 0
Vtb0 tb0 vout 0
Vtb1 tb1 0 0
Vtb2 tb2 0 0
Vtb3 tb3 0 0
Vtb4 tb4 vout 0

Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec

* Decisions of a few millivolts need tight time-step control: with the default tolerances
* the comparators decided wrongly during conduction and the switches chattered.
.options trtol=1 klu
.save v(sp) v(inp) v(inn) i(vmeas) v(vout) v(xdut.xada.gate) v(xdut.xadb.gate)
.tran 20n 150u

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
.end
