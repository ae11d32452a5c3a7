* spirec_cmp decision delay and energy per decision
* Every run starts from an operating point with the clock high, so the trim bottom plates begin
* discharged and the first precharge leaves them where they sit in continuous operation.

.csparam vcm = {min(1.6, vrail)}
.csparam vrail = {vrail}
.csparam half = {vrail/2}

* The rectifier model's run sets model_run = 1: reltol=1e-4 with a 20 ns step, as the trim and
* decision benches, about 15 times faster. Delays and energies move by under 1%, the trip point
* by about 0.05 mV and the small clock energy by about a quarter.
.param model_run=0
.csparam model_run = {model_run}

* supply
Vdd vdd 0 {vrail}

* clock via 1 kOhm, high at t = 0, rising at 260 ns and 760 ns
Vclk clk_drive 0 PULSE({vrail} 0 10n 2n 2n 248n 500n)
Rclk clk_drive clk 1k

* inputs via the test mux's on-resistance, split about the common mode
Vinp inp_drive 0 dc {min(1.6, vrail)}
Vinn inn_drive 0 dc {min(1.6, vrail)}
Rinp inp_drive inp 2k
Rinn inn_drive inn 2k

* code 16
Ec0 c0 0 vdd 0 0
Ec1 c1 0 vdd 0 0
Ec2 c2 0 vdd 0 0
Ec3 c3 0 vdd 0 0
Ec4 c4 0 vdd 0 1

Xdut inp inn clk c0 c1 c2 c3 c4 outp outn vdd 0 spirec_cmp

* stand-in for the SR latch input of spirec_adiode
Clatp outp 0 5f
Clatn outn 0 5f

.option noinit

.control
save v(outp) v(outn) v(clk) i(vdd) i(vclk)
setplot const
let errors = 0
let tran_step = 0.1e-9
if model_run > 0
  option reltol=1e-4
  let tran_step = 20e-9
end

* trip point at code 16, 13 steps over +-30 mV
let low = -0.03
let high = 0.03
let step = 0
while step < 13
  setplot const
  let middle = (low + high)/2
  alter vinp dc = vcm + middle/2
  alter vinn dc = vcm - middle/2
  tran $&tran_step 460n
  meas tran p_end find v(outp) at=455n
  meas tran n_end find v(outn) at=455n
  set p_level = "$&p_end"
  set n_level = "$&n_end"
  setplot const
  if $p_level > $n_level
    let high = middle
  else
    let low = middle
  end
  let step = step + 1
end
let trip = (low + high)/2
let trip_mv = 1000*trip
echo "trip16_mv = $&trip_mv"

* delay at +-1 mV and +-800 mV about the trip point
let steps = vector(4)
let steps[0] = 0.001
let steps[1] = -0.001
let steps[2] = 0.8
let steps[3] = -0.8
let delays = vector(4)
let index = 0
while index < 4
  setplot const
  let overdrive = steps[index]
  alter vinp dc = vcm + (trip + overdrive)/2
  alter vinn dc = vcm - (trip + overdrive)/2
  tran $&tran_step 460n
  if overdrive > 0
    meas tran delay trig v(clk) val=$&half rise=1 td=200n targ v(outp) val=$&half rise=1 td=200n
    meas tran loser max v(outn) from=262n to=455n
  else
    meas tran delay trig v(clk) val=$&half rise=1 td=200n targ v(outn) val=$&half rise=1 td=200n
    meas tran loser max v(outp) from=262n to=455n
  end
  set delay_value = "$&delay"
  set loser_value = "$&loser"
  setplot const
  let delays[index] = $delay_value
  if $loser_value > half
    let errors = errors + 1
  end
  let index = index + 1
end
let delay_1mv_ns = 1e9*delays[0]
if delays[1] > delays[0]
  let delay_1mv_ns = 1e9*delays[1]
end
let delay_800mv_ns = 1e9*delays[2]
if delays[3] > delays[2]
  let delay_800mv_ns = 1e9*delays[3]
end
echo "delay_1mv_ns = $&delay_1mv_ns"
echo "delay_800mv_ns = $&delay_800mv_ns"

* energy over the second full cycle, from the rail pin
* The clock load's charge is printed apart, because the clock driver belongs to spirec_ctrl.

* idle: inp at 0 V, inn at the rail
alter vinp dc = 0
alter vinn dc = vrail
tran $&tran_step 1010n
meas tran rail_charge integ i(vdd) from=508n to=1008n
meas tran clock_charge integ i(vclk) from=758n to=1008n
meas tran idle_loser max v(outp) from=762n to=1005n
set rail_value = "$&rail_charge"
set clock_value = "$&clock_charge"
set loser_value = "$&idle_loser"
setplot const
let energy_idle_pj = -1e12*vrail*$rail_value
let energy_clock_pj = -1e12*vrail*$clock_value
if $loser_value > half
  let errors = errors + 1
end
echo "energy_idle_pj = $&energy_idle_pj"

* balanced: both inputs at the common mode
alter vinp dc = vcm
alter vinn dc = vcm
tran $&tran_step 1010n
meas tran rail_charge integ i(vdd) from=508n to=1008n
set rail_value = "$&rail_charge"
setplot const
let energy_bal_pj = -1e12*vrail*$rail_value
echo "energy_bal_pj = $&energy_bal_pj"
echo "energy_clock_pj = $&energy_clock_pj"
echo "errors = $&errors"
.endc

.end
