startup: whole macro from an empty, unloaded 10 nF store
.include $ROOT/cells/spirec.spice

Vsrc sp inn sin(0 {vdd} 20k)
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

Cstore vout 0 10n
.ic v(vout)=0

* MCU pins: clock running, reset released, normal mode
Vclk clk_src 0 pulse(0 1.8 0 2n 2n 248n 500n)
Rclk clk_src clk 1k
* Time-step hints: breakpoints 1.0 to 1.75 ns after every clock edge. The kit's cell netlists
* carry no junction areas, and with the default step the flops' pass gates overlap at an edge
* and data races through. The hints are not connected to the macro.
Vhint hint 0 pulse(0 1 1n 0.25n 0.25n 0.25n 250n)
Rhint hint 0 1k
Vrst_n rst_n_src 0 dc 1.8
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
.save v(vout) v(active) v(rail_ok)
.tran 20n 175u

.control
run
* enable time is the last rise of active, provided that it is still high at the end
meas tran vout_end find v(vout) at=175u
meas tran active_end find v(active) at=175u
meas tran enable_s when v(active)=0.6 rise=last
if active_end gt (0.5 * vout_end)
  let enable_cycles = enable_s * 20e3
  echo "enable_cycles = $&enable_cycles"
  echo "rail_at_end_v = $&vout_end"
else
  echo "startup: active is low at the end of the run, so no enable time"
end
.endc
.end
