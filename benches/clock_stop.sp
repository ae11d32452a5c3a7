clock_stop: whole macro as in eff, clk stopped inside the on-window of switch A, logic at gate level
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec_core.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks
Vsrc sp inn sin(0 {vdd} {fin})
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store and load, pre-charged
Cstore vout 0 {cstore}
Rload vout 0 {rload}
.ic v(vout)=1.58

* MCU pins; reset held for the first clock cycles
.param clk_delay=0
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 0
Vtest_sel test_sel_level 0 0
.include $ROOT/benches/macro_pins.inc

* analog core, with the logic at gate level as in eff. With the logic on transistors the
* operating point from the charged rail is not found in some cases (see the design notes).
Xdut inp inn vout 0 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 pad_p pad_n
+ rail_ok active clk_a clk_b rst_a rst_b tsel_a tsel_b q_a q_b clk alive spirec_core
.include $ROOT/benches/ctrl_gates.inc
Xlogic clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b active tsel_a
+ tsel_b cmp_out vout 0 spirec_ctrl_gates

* as in eff, so that decisions near the zero crossing do not make the switches chatter
.options trtol=1 klu

* The clock makes 25 pulses and stays low (clk_stop_high = 0, last edge falling at 12.25 us)
* or high (1, last edge rising at 12.5 us), near the input's positive peak. The harness's clock
* level source (0 to 1) is altered before the run.
.param clk_stop_high=0
.csparam stop_high = {clk_stop_high}
Vstop stop_mark 0 dc {12.25u + 0.25u * clk_stop_high}
Rstop stop_mark 0 1k

.save v(vout) v(clk) v(xdut.xada.gate) v(xdut.xadb.gate) v(stop_mark) v(active)
.tran 20n 27.5u

.control
if stop_high > 0.5
  alter @vclk[pulse] = [ 1 0 250n 2n 2n 248n 500n 25 ]
else
  alter @vclk[pulse] = [ 0 1 0 2n 2n 248n 500n 25 ]
end
run

* the last edge must fall inside the on-window, with the gate low, and clk must then hold
* its level (ground, or the rail that its pin driver runs from)
let stop = v(stop_mark)[0]
let check = stop + 2.5u
let settled = stop + 10n
let tend = time[length(time) - 1]
let clk_from_level = v(clk) - stop_high * v(vout)
meas tran clk_after min clk_from_level from=$&settled to=$&tend
meas tran clk_after_max max clk_from_level from=$&settled to=$&tend
meas tran rail_at_stop find v(vout) at=$&stop
meas tran gate_a_at_stop find v(xdut.xada.gate) at=$&stop
meas tran rail_min min v(vout) from=$&stop to=$&tend
let clk_swing = max(abs(clk_after), abs(clk_after_max))

* Each gate counts as back at the rail once it stays within 0.1 V of vout to the end of the
* run. The time is that of its last crossing after the stop, or 0 when it never left.
let gap_a = v(vout) - v(xdut.xada.gate)
let gap_b = v(vout) - v(xdut.xadb.gate)
meas tran gap_a_late max gap_a from=$&check to=$&tend
meas tran gap_b_late max gap_b from=$&check to=$&tend
meas tran gap_a_after max gap_a from=$&stop to=$&tend
meas tran gap_b_after max gap_b from=$&stop to=$&tend
if (gate_a_at_stop lt (0.5 * rail_at_stop)) and (clk_swing lt 0.1)
  let gates_back_us = 0
  if gap_a_after gt 0.1
    meas tran back_a when gap_a=0.1 fall=last
    let gates_back_us = max(gates_back_us, 1e6 * (back_a - stop))
  end
  if gap_b_after gt 0.1
    meas tran back_b when gap_b=0.1 fall=last
    let gates_back_us = max(gates_back_us, 1e6 * (back_b - stop))
  end
  if max(gap_a_late, gap_b_late) gt 0.1
    echo "clock_stop: a gate is still more than 0.1 V under the rail 2.5 us after the stop"
    let gates_back_us = 1e6 * (tend - stop)
  end
  let gate_a_below_rail_v = gap_a_late
  let gate_b_below_rail_v = gap_b_late
  let rail_loss_mv = 1e3 * (rail_at_stop - rail_min)
  echo "gates_back_us = $&gates_back_us"
  echo "gate_a_below_rail_v = $&gate_a_below_rail_v"
  echo "gate_b_below_rail_v = $&gate_b_below_rail_v"
  echo "rail_loss_mv = $&rail_loss_mv"
else
  echo "clock_stop: switch A is open at the stop or clk still moves, so the case is void"
end
.endc
.end
