brownout: whole macro at a loaded rail, source removed for 1 ms and restored
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec_core.spice
.include $ROOT/cells/spirec.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks. It is
* disconnected at the zero crossing at 50 us and connected again at the one at 1050 us.
.param off_time=50u on_time=1050u
Vsrc sp inn sin(0 {vdd} {fin})
Vconnect connect 0 pwl(0 1 {off_time} 1 {off_time + 1n} 0 {on_time} 0 {on_time + 1n} 1)
Sconnect sp sr connect 0 source_switch
.model source_switch sw vt=0.5 vh=0 ron=1m roff=1e12
Rsrc sr inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store, pre-charged
Cstore vout 0 {cstore}
.ic v(vout)=1.58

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
.include $ROOT/benches/step_hints.inc
Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec

* as in eff, so that decisions near the zero crossing do not make the switches chatter
.options trtol=1 klu

.csparam input_frequency = {fin}
.csparam restore = {on_time}
.csparam removal = {off_time}

.param stop_time={on_time + 3.5 / fin}
.save v(vout) v(active) v(rail_ok)
.tran 20n {stop_time}

.control
run
let last = time[length(time) - 1] - 10n

meas tran rail_at_restore find v(vout) at=$&restore
meas tran rail_min min v(vout)
meas tran active_end find v(active) at=$&last
meas tran rail_end find v(vout) at=$&last
echo "rail_at_restore_v = $&rail_at_restore"
echo "rail_min_v = $&rail_min"

* when the drivers dropped during the brown-out, and at what rail
meas tran active_gap_min min v(active) from=$&removal to=$&restore
if active_gap_min lt 0.5
  meas tran active_off when v(active)=0.5 fall=1
  meas tran rail_at_off find v(vout) at=$&active_off
  let active_off_us = active_off * 1e6
  echo "active_off_us = $&active_off_us"
  echo "rail_at_off_v = $&rail_at_off"
else
  echo "brownout: active stayed high through the gap"
end

* back in active mode: the last rise of active after the restore, provided it is still high
if active_end gt (0.5 * rail_end)
  meas tran active_back when v(active)=0.5 rise=last
  echo "rail_at_end_v = $&rail_end"
  if active_back gt restore
    let restore_cycles = (active_back - restore) * input_frequency
    echo "restore_cycles = $&restore_cycles"
  else
    echo "brownout: active never fell, so there is no return to time"
  end
else
  echo "brownout: active is low at the end of the run, so the rail did not return to active mode"
end
.endc
.end
