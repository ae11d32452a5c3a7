idle: whole macro, input idle, rail held at 1.8 V, clock running
.include $ROOT/cells/spirec.spice

Vsrc sp 0 0
Rsrc sp inp 10
Rret inn 0 10
Vrail vout 0 1.8

Vclk clk_src 0 pulse(0 1.8 0 2n 2n 248n 500n)
Rclk clk_src clk 1k
* Time-step hints: breakpoints 1.0 to 1.75 ns after every clock edge. The kit's cell netlists
* carry no junction areas, and with the default step the flops' pass gates overlap at an edge
* and data races through. The hints are not connected to the macro.
Vhint hint 0 pulse(0 1 1n 0.25n 0.25n 0.25n 250n)
Rhint hint 0 1k
Vrst_n rst_n_src 0 pwl(0 0 2u 0 2.002u 1.8)
Rrst_n rst_n_src rst_n 1k
Rtest_en test_en 0 1k
Rtest_sel test_sel 0 1k
Rpad_p pad_p 0 1Meg
Rpad_n pad_n 0 1Meg

* operating code 17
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
.save i(vrail) v(active)
.tran 20n 20u

.control
run
* power after the latches and the logic have settled, over 20 clock periods
meas tran rail_current avg i(vrail) from=10u to=20u
let power_uw = -rail_current * 1.8 * 1e6
echo "power_uw = $&power_uw"
.endc
.end
