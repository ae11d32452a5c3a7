idle: whole macro, input idle, rail held at 1.8 V, clock running
.include $ROOT/cells/spirec_core.spice
.include $ROOT/cells/spirec.spice

Vsrc sp 0 0
Rsrc sp inp 10
Rret inn 0 10
Vrail vout 0 1.8

* MCU pins: clock running, reset held for the first clock cycles
.param clk_delay=0
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 0
Vtest_sel test_sel_level 0 0
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/step_hints.inc
Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec
.save i(vrail) v(active)
.tran 20n 20u

.control
run
* power after the latches and the logic have settled, over 20 clock periods, and only with
* the switch drivers enabled all that time, so that every block is in its working state
meas tran rail_current avg i(vrail) from=10u to=20u
meas tran active_min min v(active) from=10u to=20u
if active_min gt 1.5
  let power_uw = -rail_current * 1.8 * 1e6
  echo "power_uw = $&power_uw"
else
  echo "idle: active fell below 1.5 V during the window, so no idle power"
end
.endc
.end
