* trim through the macro's pins: rail held at {vrail}, input idle, tester on the test pins
.include $ROOT/cells/spirec.spice

Vrail vout 0 {vrail}
Rinp inp 0 10
Rinn inn 0 10

* MCU pins: clock rising at 50 ns + n * 500 ns, reset held for the first clock cycles
.param clk_delay=50n
Vrst_n rst_n_src 0 pwl(0 0 2u 0 2.002u {vrail})
.include $ROOT/benches/macro_pins.inc

* Tester. test_en and test_sel are driven through 10 Ohm against the harness's 1 kOhm ties,
* so they sit within 1% of the rail. The pads' 1 MOhm ties scale the pad differential by
* 0.999, which is left in. The code pins are the harness's sources, altered by the tester.
Vtest_en test_en_src 0 dc {vrail}
Rtest_en_drv test_en_src test_en 10
Vtest_sel test_sel_src 0 dc 0
Rtest_sel_drv test_sel_src test_sel 10
Vpad_p pad_p_src 0 dc 1.6
Rpad_p_drv pad_p_src pad_p 1k
Vpad_n pad_n_src 0 dc 1.6
Rpad_n_drv pad_n_src pad_n 1k
* tester input and probe
Ccmp_out cmp_out 0 5p

.save v(cmp_out) v(active)
* A decision about a trip point needs tight tolerances, as in the trim bench
.options reltol=1e-4
.tran 20n 400u
