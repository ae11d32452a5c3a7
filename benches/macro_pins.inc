* Microcontroller pins and trim ties of the whole-macro benches
* The deck sets clk_delay and drives rst_n_level, test_en_level and test_sel_level (0 or 1).
* The macro instance is the deck's.

* Logic levels of the microcontroller. Its clock and reset source runs from the same rail and is
* valid from 1.0 V, so every pin is held low until vout passes 1.0 V.
Vclk clk_level 0 pulse(0 1 {clk_delay} 2n 2n 248n 500n)
Bclk_mcu clk_mcu 0 v = v(clk_level) * v(vout) * u(v(vout) - 1.0)
Brst_n_mcu rst_n_mcu 0 v = v(rst_n_level) * v(vout) * u(v(vout) - 1.0)
Btest_en_mcu test_en_mcu 0 v = v(test_en_level) * v(vout) * u(v(vout) - 1.0)
Btest_sel_mcu test_sel_mcu 0 v = v(test_sel_level) * v(vout) * u(v(vout) - 1.0)

* pin drivers, kit buffers supplied from the rail
Xclk_pin clk_mcu 0 0 vout vout clk sky130_fd_sc_hd__buf_2
Xrst_n_pin rst_n_mcu 0 0 vout vout rst_n sky130_fd_sc_hd__buf_2
Xtest_en_pin test_en_mcu 0 0 vout vout test_en sky130_fd_sc_hd__buf_2
Xtest_sel_pin test_sel_mcu 0 0 vout vout test_sel sky130_fd_sc_hd__buf_2

* tester pads, not connected in operation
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
