test_exit: whole macro as in eff, held in test mode with the source running, then released
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec_core.spice
.include $ROOT/cells/spirec.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks
Vsrc sp inn sin(0 {vdd} {fin})
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store and load, pre-charged
Cstore vout 0 {cstore}
Rload vout 0 {rload}
.ic v(vout)=1.58

* MCU pins; reset held for the first clock cycles. test_en falls at exit_phase of the first
* input cycle, where phase 0.25 is the peak of inp and 0.75 the peak of inn.
.param exit_phase=0.75 select_b=0
.param exit_time={exit_phase / fin}
.param clk_delay=0
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 pwl(0 1 {exit_time} 1 {exit_time + 2n} 0)
Vtest_sel test_sel_level 0 dc {select_b}
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/step_hints.inc

* The pads hold +120 mV, as in the last trip-point trial, so the comparator under test leaves
* its latch set (switch on) when test mode ends. They stay under the rail, which sags towards
* 1.55 V in test mode.
Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec
Vpad_p pad_p_src 0 dc 1.50
Rpad_p_drv pad_p_src pad_p 1k
Vpad_n pad_n_src 0 dc 1.38
Rpad_n_drv pad_n_src pad_n 1k

* as in eff, so that decisions near the zero crossing do not make the switches chatter
.options trtol=1 klu

Vexit exit_mark 0 dc {exit_time}
Rexit exit_mark 0 1k

.save v(vout) v(active) v(inp) v(inn) v(xdut.q_a) v(xdut.q_b) v(xdut.xcore.xada.gate)
+ v(xdut.xcore.xadb.gate) v(exit_mark) @m.xdut.xcore.xada.xmp.msky130_fd_pr__pfet_01v8[id]
+ @m.xdut.xcore.xadb.xmp.msky130_fd_pr__pfet_01v8[id]
.tran 20n {exit_time + 15u}

.control
run
let exit = v(exit_mark)[0]
let tend = time[length(time) - 1]
let switch_a = @m.xdut.xcore.xada.xmp.msky130_fd_pr__pfet_01v8[id]
let switch_b = @m.xdut.xcore.xadb.xmp.msky130_fd_pr__pfet_01v8[id]

* test mode: both switches open up to the exit
meas tran gate_a_low min v(xdut.xcore.xada.gate) from=5u to=$&exit
meas tran gate_b_low min v(xdut.xcore.xadb.gate) from=5u to=$&exit
meas tran rail_at_exit find v(vout) at=$&exit
meas tran q_a_at_exit find v(xdut.q_a) at=$&exit
meas tran q_b_at_exit find v(xdut.q_b) at=$&exit

* switch current either way from the exit on
meas tran switch_a_max max switch_a from=$&exit to=$&tend
meas tran switch_a_min min switch_a from=$&exit to=$&tend
meas tran switch_b_max max switch_b from=$&exit to=$&tend
meas tran switch_b_min min switch_b from=$&exit to=$&tend
let peak_a = max(abs(switch_a_max), abs(switch_a_min))
let peak_b = max(abs(switch_b_max), abs(switch_b_min))
let peak_switch_ma = 1e3 * max(peak_a, peak_b)
let reverse_switch_ma = max(0, -1e3 * min(switch_a_min, switch_b_min))

* drivers enabled again, and the terminal of each switch against the rail at that moment
meas tran active_rise when v(active)=0.75 rise=1 from=$&exit
let enable_delay_us = 1e6 * (active_rise - exit)
meas tran rail_at_enable find v(vout) at=$&active_rise
meas tran inp_at_enable find v(inp) at=$&active_rise
meas tran inn_at_enable find v(inn) at=$&active_rise
meas tran q_a_at_enable find v(xdut.q_a) at=$&active_rise
meas tran q_b_at_enable find v(xdut.q_b) at=$&active_rise

* A latch still set from the pads closes its switch when the drivers come back. It is stale if
* its terminal is then below the rail.
let stale_a = (q_a_at_enable gt 0.5 * rail_at_enable) and (inp_at_enable lt rail_at_enable)
let stale_b = (q_b_at_enable gt 0.5 * rail_at_enable) and (inn_at_enable lt rail_at_enable)
let stale_closures = stale_a + stale_b

let test_gate_dip_v = rail_at_exit - min(gate_a_low, gate_b_low)
echo "test_gate_dip_v = $&test_gate_dip_v"
echo "peak_switch_ma = $&peak_switch_ma"
echo "reverse_switch_ma = $&reverse_switch_ma"
echo "enable_delay_us = $&enable_delay_us"
echo "stale_closures = $&stale_closures"
.endc
.end
