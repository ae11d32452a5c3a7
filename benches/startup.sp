startup: whole macro from an empty, unloaded 10 nF store
.include $ROOT/cells/spirec.spice

Vsrc sp inn sin(0 {vdd} 20k)
Rsrc sp inp 10
Rleak_p inp 0 1G
Rleak_n inn 0 1G

Cstore vout 0 10n
.ic v(vout)=0

* MCU pins: clock running, reset released, normal mode
.param clk_delay=0
Vrst_n rst_n_src 0 dc 1.8
.include $ROOT/benches/macro_pins.inc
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
