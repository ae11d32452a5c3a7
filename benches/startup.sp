startup: whole macro from an empty, unloaded 10 nF store
.include $ROOT/cells/spirec_core.spice
.include $ROOT/cells/spirec.spice

Vsrc sp inn sin(0 {vdd} 20k)
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

Cstore vout 0 10n
.ic v(vout)=0

* MCU pins: clock running, reset released, normal mode
.param clk_delay=0
Vrst_n rst_n_level 0 dc 1
Vtest_en test_en_level 0 0
Vtest_sel test_sel_level 0 0
.include $ROOT/benches/macro_pins.inc
.include $ROOT/benches/step_hints.inc
Xdut inp inn vout 0 clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active spirec
.save v(vout) v(active) v(rail_ok)
.tran 20n 175u

.control
* The run stops half an input cycle after active has risen and stayed high, or at the end of
* the transient (3.5 input cycles) when it never does.
let limit = 175u
let settle = 25u
let enabled = 0
let checks = 0
stop when v(active) > 0.6
run
while checks lt 8
  let now = time[length(time) - 1]
  if now ge (limit - 1n)
    break
  end
  let active_now = v(active)[length(time) - 1]
  delete all
  if active_now gt 0.6
    meas tran rise_s when v(active)=0.6 rise=last
    if now ge (rise_s + settle - 1n)
      let enabled = 1
      break
    end
    let resume_at = rise_s + settle
    stop when time > $&resume_at
  else
    stop when v(active) > 0.6
  end
  resume
  let checks = checks + 1
end

if enabled
  let enable_cycles = rise_s * 20e3
  let rail_v = v(vout)[length(time) - 1]
  echo "enable_cycles = $&enable_cycles"
  echo "rail_at_end_v = $&rail_v"
else
  let enable_cycles = limit * 20e3
  echo "startup: active did not rise and stay high, so the figure is the whole run's length"
  echo "enable_cycles = $&enable_cycles"
end
.endc
.end
