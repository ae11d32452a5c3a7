* trim through the macro's pins: rail held at {vrail}, input idle, tester on the test pins
.include $ROOT/cells/spirec_core.spice
.include $ROOT/cells/spirec.spice

Vrail vout 0 {vrail}
Rinp inp 0 10
Rinn inn 0 10

* MCU pins: clock rising at 50 ns + n * 500 ns, reset held for the first clock cycles
.param clk_delay=50n
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 dc 1
Vtest_sel test_sel_level 0 dc 0
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/step_hints.inc

* Tester on the pads, set to the trim common mode before the run. The pads' 1 MOhm ties scale
* the pad differential by 0.999, which is left in. The code pins and the test pins are the
* harness's, altered by the tester.
Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec
Vpad_p pad_p_src 0 dc 0
Rpad_p_drv pad_p_src pad_p 1k
Vpad_n pad_n_src 0 dc 0
Rpad_n_drv pad_n_src pad_n 1k
* tester input and probe
Ccmp_out cmp_out 0 5p

.save v(cmp_out) v(active)
* Decisions about a trip point need tight tolerances, as in the trim bench, and the logic
* needs trtol=1 as in eff.
.options reltol=1e-4 trtol=1 klu
.tran 20n 400u
