* spirec_adiode behind the comparator at a low rail: does the losing output's pulse move the latch?
* Run at the comparator's lowest working rail with --at vrail=V. Every run starts from an
* operating point with the clock high, as in cmp_delay.

.csparam vcm = {min(1.6, vrail)}
.csparam vrail = {vrail}
.csparam half = {vrail/2}

* supply
Vdd vdd 0 {vrail}

* clock via 1 kOhm, high at t = 0, rising at 260 ns + n * 500 ns
Vclk clk_drive 0 PULSE({vrail} 0 10n 2n 2n 248n 500n)
Rclk clk_drive clk 1k

* inputs via the test mux's on-resistance, differential about the trip point (altered)
Vcm cm 0 dc {min(1.6, vrail)}
Vtrip dt 0 dc 0
* Decisions on the edges at 260 ns + k * 500 ns, inputs changed 200 ns before each edge:
* k = 0 +800 mV (set), 1 and 2 +1 mV, 3 +0.2 mV, 4 -800 mV (reset), 5 and 6 -1 mV, 7 -0.2 mV.
* The sequence is switched off (seq_on = 0) while the trip point is searched.
Vseq seq 0 pwl(0 0.8 560n 0.8 561n 0.001 1560n 0.001 1561n 0.0002 2060n 0.0002
+ 2061n -0.8 2560n -0.8 2561n -0.001 3560n -0.001 3561n -0.0002)
Vseq_on seq_on 0 dc 0
Bdn dn 0 v = v(dt) + v(seq_on) * v(seq)
Einp inp_src cm dn 0 0.5
Einn inn_src cm dn 0 -0.5
Rinp inp_src inp 2k
Rinn inn_src inn 2k

* code 16
Ec0 c0 0 vdd 0 0
Ec1 c1 0 vdd 0 0
Ec2 c2 0 vdd 0 0
Ec3 c3 0 vdd 0 0
Ec4 c4 0 vdd 0 1

Xdut inp inn clk c0 c1 c2 c3 c4 outp outn vdd 0 spirec_cmp

* Active diode as the comparator's load, latch cleared for the first 100 ns and the driver
* enabled, so that a latch upset shows on the gate. The switch terminal sits at the rail, so
* a closed switch carries no current.
Vrst rst_src 0 pwl(0 {vrail} 100n {vrail} 102n 0)
Rrst rst_src rst 1k
Ven drv_en 0 dc {vrail}
Vsw sw_ref 0 dc {vrail}
Rsw sw_ref sw 10
Xad sw vdd 0 outp outn rst drv_en q spirec_adiode

* wire loads as in the macro
Cw_outp outp 0 4f
Cw_outn outn 0 4f
Cw_q q 0 10f

.option noinit

.control
save v(outp) v(outn) v(q) v(xad.gate) v(clk)
setplot const

* trip point at code 16 with the active diode as load, 13 steps over +-30 mV, from a fresh
* operating point each, read at the end of the first evaluation
let low = -0.03
let high = 0.03
let step = 0
while step < 13
  setplot const
  let middle = (low + high)/2
  alter vtrip dc = middle
  tran 0.1n 460n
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

* the sequence about the trip point
alter vtrip dc = trip
alter vseq_on dc = 1
tran 0.1n 4100n
let rail = vrail

* latch set by the +800 mV decision and cleared by the -800 mV one
meas tran q_set find v(q) at=755n
meas tran q_reset find v(q) at=2755n
meas tran gate_on find v(xad.gate) at=755n
meas tran gate_off find v(xad.gate) at=2755n

* q and the gate while the small decisions keep the latch, set (k = 1 to 3) and clear (5 to 7)
meas tran q_set_min min v(q) from=760n to=2255n
meas tran gate_set_max max v(xad.gate) from=760n to=2255n
meas tran q_reset_max max v(q) from=2760n to=4100n
meas tran gate_reset_min min v(xad.gate) from=2760n to=4100n

* losing output's peak and the winner's crossing in each small decision
let loser_peak = 0
let wrong = 0
let k = 1
while k < 8
  if k ne 4
    let edge = 260e-9 + k * 500e-9
    let until = edge + 245e-9
    if k < 4
      meas tran lose max v(outn) from=$&edge to=$&until
      meas tran win max v(outp) from=$&edge to=$&until
    else
      meas tran lose max v(outp) from=$&edge to=$&until
      meas tran win max v(outn) from=$&edge to=$&until
    end
    if lose > loser_peak
      let loser_peak = lose
    end
    if win < half
      let wrong = wrong + 1
    end
  end
  let k = k + 1
end

let set_ok = (q_set gt 0.5 * rail) and (q_reset lt 0.5 * rail)
let q_dips = q_set_min lt 0.5 * rail
let q_rises = q_reset_max gt 0.5 * rail
let gate_rise_v = gate_set_max - gate_on
let gate_dip_v = gate_off - gate_reset_min
let loser_over_half = loser_peak / half
let q_set_min_v = q_set_min
let q_reset_max_v = q_reset_max
echo "set_and_reset = $&set_ok"
echo "undecided = $&wrong"
echo "loser_over_half = $&loser_over_half"
echo "q_set_min_v = $&q_set_min_v"
echo "q_reset_max_v = $&q_reset_max_v"
echo "q_dips = $&q_dips"
echo "q_rises = $&q_rises"
echo "gate_rise_v = $&gate_rise_v"
echo "gate_dip_v = $&gate_dip_v"
.endc

.end
