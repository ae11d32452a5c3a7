* Whole macro with its MCU pins, shared by the eff, startup and idle decks
* The deck sets clk_delay and drives rst_n_src.

* MCU pins through their output resistance
Vclk clk_src 0 pulse(0 1.8 {clk_delay} 2n 2n 248n 500n)
Rclk clk_src clk 1k
Rrst_n rst_n_src rst_n 1k
Rtest_en test_en 0 1k
Rtest_sel test_sel 0 1k
Rpad_p pad_p 0 1Meg
Rpad_n pad_n 0 1Meg

* Time-step hints: breakpoints 1.0 to 1.75 ns after every clock edge. The kit's cell netlists
* carry no junction areas, and with the default step the flops' pass gates overlap at an edge
* and data races through. The hints are not connected to the macro.
Vhint hint 0 pulse(0 1 {clk_delay + 1n} 0.25n 0.25n 0.25n 250n)
Rhint hint 0 1k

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

* Decisions of a few millivolts need tight time-step control. With the default trtol the
* comparators decided wrongly near the current's zero crossing in eff and the switches chattered.
.options trtol=1 klu
