brownout: whole macro at a loaded rail, source removed for 1 ms and restored, logic at gate level
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec_core.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks. It is
* disconnected at the zero crossing at 50 us and connected again at the one at 1050 us. A deep
* brown-out (vstart = 1.02, off_time = 0.5u, on_time = 2.2m) leaves the rail under the
* detector's falling threshold before the restore.
.param off_time=50u on_time=1050u
Vsrc sp inn sin(0 {vdd} {fin})
Vconnect connect 0 pwl(0 1 {off_time} 1 {off_time + 1n} 0 {on_time} 0 {on_time + 1n} 1)
Sconnect sp sr connect 0 source_switch
.model source_switch sw vt=0.5 vh=0 ron=1m roff=1e12
Rsrc sr inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store, pre-charged (a deep brown-out starts lower, see below)
.param vstart=1.58
Cstore vout 0 {cstore}
.ic v(vout)={vstart}

* System load. With load_gated = 1 it draws the full 1.6 kOhm only while active is high and
* 20 uA otherwise, the most that the interface conditions allow. With 0 it is never released.
.param load_gated=1
Bload vout 0 i = v(vout) / {rload} * (1 - {load_gated} + {load_gated} * 0.5
+ * (1 + tanh((v(active) - 0.5 * v(vout)) / 0.05))) + {load_gated} * 20u * 0.5
+ * (1 - tanh((v(active) - 0.5 * v(vout)) / 0.05))

* MCU pins, held low while the rail is under 1.0 V; reset held for the first clock cycles
.param clk_delay=0
Vrst_n rst_n_level 0 pwl(0 0 2u 0 2.002u 1)
Vtest_en test_en_level 0 0
Vtest_sel test_sel_level 0 0
.include $ROOT/benches/macro_pins.inc

* analog core, with the logic at gate level as in eff
Xdut inp inn vout 0 ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 pad_p pad_n
+ rail_ok active clk_a clk_b rst_a rst_b tsel_a tsel_b q_a q_b clk alive spirec_core
.include $ROOT/benches/ctrl_gates.inc
Xlogic clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b active tsel_a
+ tsel_b cmp_out vout 0 spirec_ctrl_gates

* as in eff, so that decisions near the zero crossing do not make the switches chatter
.options trtol=1 klu

.csparam input_frequency = {fin}
.csparam restore = {on_time}
.csparam removal = {off_time}

* The passive rail takes about 1 ms after the restore to reach the detector's rising threshold
* at ss_cold, so the run may last 2.5 ms past it; it stops 25 us after active has risen and
* stayed high.
.param stop_time={on_time + 2.5m}
.csparam limit = {on_time + 2.5m}
.save v(vout) v(active) v(rail_ok)
.tran 20n {stop_time}

.control
let settle = 25u
let returned = 0
let checks = 0
let watch_from = restore + 1u
stop when time > $&watch_from
run
delete all
stop when v(active) > 0.6
resume
while checks lt 8
  let now = time[length(time) - 1]
  if now ge (limit - 1n)
    break
  end
  let active_now = v(active)[length(time) - 1]
  let rail_now = v(vout)[length(time) - 1]
  delete all
  if active_now gt (0.5 * rail_now)
    meas tran back_s when v(active)=0.6 rise=last
    if now ge (back_s + settle - 100n)
      let returned = 1
      break
    end
    * a stop time passes through six printed digits, so it is set 50 ns late
    let resume_at = back_s + settle + 50n
    stop when time > $&resume_at
  else
    stop when v(active) > 0.6
  end
  resume
  let checks = checks + 1
end

meas tran rail_at_restore find v(vout) at=$&restore
meas tran rail_min min v(vout)
echo "rail_at_restore_v = $&rail_at_restore"
echo "rail_min_v = $&rail_min"

* when the drivers dropped during the gap, and at what rail
meas tran active_gap_min min v(active) from=$&removal to=$&restore
meas tran active_before max v(active) from=0 to=$&restore
if active_before lt 0.5
  echo "brownout: active was never high before the restore"
end
if (active_gap_min lt 0.5) and (active_before gt 0.5)
  meas tran active_off when v(active)=0.5 fall=1
  meas tran rail_at_off find v(vout) at=$&active_off
  let active_off_us = active_off * 1e6
  echo "active_off_us = $&active_off_us"
  echo "rail_at_off_v = $&rail_at_off"
end
if active_gap_min gt 0.5
  echo "brownout: active stayed high through the gap"
end

* back in active mode: the last rise of active after the restore, held for 25 us
if returned
  if back_s lt restore
    let returned = 0
    echo "brownout: active never fell, so there is no return to time"
  end
end
if returned
  meas tran rail_at_return find v(vout) at=$&back_s
  let recovery_us = (back_s - restore) * 1e6
  let recovery_cycles = (back_s - restore) * input_frequency
  echo "recovery_us = $&recovery_us"
  echo "recovery_cycles = $&recovery_cycles"
  echo "rail_at_return_v = $&rail_at_return"
  meas tran rail_ok_min min v(rail_ok) from=$&removal to=$&restore
  if rail_ok_min lt 0.5
    meas tran rail_ok_back when v(rail_ok)=0.5 rise=last
    let rail_ok_back_us = (rail_ok_back - restore) * 1e6
    echo "rail_ok_back_us = $&rail_ok_back_us"
  else
    echo "brownout: rail_ok stayed high through the gap"
  end
else
  let rail_end = v(vout)[length(time) - 1]
  let end_us = (time[length(time) - 1] - restore) * 1e6
  echo "brownout: active did not return and stay high within $&end_us us of the restore (rail $&rail_end V)"
  echo "recovery_us = 1e9"
end
.endc
.end
