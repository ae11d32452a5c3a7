decide: one comparator with its SR latch, inputs through the test mux, 1.6 V common mode
Vrail vdd 0 {vrail}

* code pins: 0/1 sources scaled to the rail, set from the control section
Vb0 b0 0 0
Vb1 b1 0 0
Vb2 b2 0 0
Vb3 b3 0 0
Vb4 b4 0 1
Ec0 c0 0 b0 0 {vrail}
Ec1 c1 0 b1 0 {vrail}
Ec2 c2 0 b2 0 {vrail}
Ec3 c3 0 b3 0 {vrail}
Ec4 c4 0 b4 0 {vrail}

* differential input about 1.6 V: trip point (altered) plus the step sequence from 2 us,
* then the R4 steps from 15 us (+800 mV to set the latch, +1, +1 and +0.2 mV)
Vcm cm 0 1.6
Vtrip dt 0 dc 0
Vseq dn dt pwl(0 0 2u 0 2.001u -0.8 3.000u -0.8 3.001u 0.8 4.000u 0.8 4.001u 0.001
+ 5.000u 0.001 5.001u 0.8 6.000u 0.8 6.001u -0.001 7.000u -0.001 7.001u 0.001 8.000u 0.001
+ 8.001u -0.8 9.000u -0.8 9.001u 0.001 10.000u 0.001 10.001u -0.001 11.000u -0.001
+ 11.001u -0.8 12.000u -0.8 12.001u -0.001 13.000u -0.001 13.001u 0.8 14.000u 0.8
+ 14.001u -0.8 15.000u -0.8 15.001u 0.8 16.000u 0.8 16.001u 0.001 17.000u 0.001
+ 17.001u 0.001 18.000u 0.001 18.001u 0.0002 19.000u 0.0002)
Einp inp_src cm dn 0 0.5
Einn inn_src cm dn 0 -0.5
Rinp inp_src inx 100
Rinn inn_src vref 100

* clock: high at the start, rising edges at 260 ns + n * 500 ns. Each run starts from an
* operating point in evaluation, so the first precharge lifts the floating bottom plates of
* the switched-off trim units to where they sit in continuous operation.
Vclk clk_src 0 pulse({vrail} 0 10n 2n 2n 248n 500n)
Rclk clk_src clk 1k

* test mux on its normal path, comparator, active diode as the latch load (switch held off)
Xmux inx vref 0 0 0 cp cn vdd 0 spirec_tmux
Xcmp cp cn clk c0 c1 c2 c3 c4 outp outn vdd 0 spirec_cmp
* With r4 = 1 the driver is enabled, so that a dip of q shows on the gate. The switch
* terminal then sits at the rail, so a closed switch carries no current.
.param r4=0
Vr4 r4_flag 0 {r4}
Edrv drv_en 0 r4_flag 0 {vrail}
Xad sw vdd 0 outp outn 0 drv_en q spirec_adiode
Rsw sw sw_ref 10
Esw sw_ref 0 r4_flag 0 {vrail}

.save v(q) v(vdd) v(xad.gate) v(r4_flag)

* A decision about the trip point needs tight tolerances: with the defaults and a 0.5 ns step
* the trip point moved by 20 mV, with reltol = 1e-4 it matches a 0.1 ns step.
.options reltol=1e-4

.control
* code found at typical, and the nominal LSB that the search rounds with
let code_typ = 16
let lsb = 2.849e-3

* one decision trial: two decisions, q read after the second
let trial_stop = 1.0e-6
let trial_read = 0.95e-6

* search at the half-LSB differential, MSB first
alter vtrip dc = $&lsb / 2
let found = 0
let weight = 16
while weight ge 1
  let trial = found + weight
  let code = trial
  let level0 = floor(code / 1) - 2 * floor(code / 2)
  let level1 = floor(code / 2) - 2 * floor(code / 4)
  let level2 = floor(code / 4) - 2 * floor(code / 8)
  let level3 = floor(code / 8) - 2 * floor(code / 16)
  let level4 = floor(code / 16)
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  tran 20n $&trial_stop
  meas tran qread find v(q) at=$&trial_read
  let qhigh = qread gt (0.5 * v(vdd)[0])
  set qhigh = "$&qhigh"
  setplot const
  destroy all
  if $qhigh
    let found = trial
  end
  let weight = floor(weight / 2)
end
let code_diff = found - code_typ
echo "search_code = $&found"
echo "code_diff = $&code_diff"

* apply the typical code
let code = code_typ
let level0 = floor(code / 1) - 2 * floor(code / 2)
let level1 = floor(code / 2) - 2 * floor(code / 4)
let level2 = floor(code / 4) - 2 * floor(code / 8)
let level3 = floor(code / 8) - 2 * floor(code / 16)
let level4 = floor(code / 16)
alter vb0 dc = $&level0
alter vb1 dc = $&level1
alter vb2 dc = $&level2
alter vb3 dc = $&level3
alter vb4 dc = $&level4

* trip point by bisection, bracket checked first
let lower = -0.1
let upper = 0.1
let bracket = 1
alter vtrip dc = $&lower
tran 20n $&trial_stop
meas tran qread find v(q) at=$&trial_read
let qhigh = qread gt (0.5 * v(vdd)[0])
set qhigh = "$&qhigh"
setplot const
destroy all
if $qhigh
  let bracket = 0
end
alter vtrip dc = $&upper
tran 20n $&trial_stop
meas tran qread find v(q) at=$&trial_read
let qhigh = qread gt (0.5 * v(vdd)[0])
set qhigh = "$&qhigh"
setplot const
destroy all
if $qhigh = 0
  let bracket = 0
end
let count = 0
while count lt 12
  let middle = (lower + upper) / 2
  alter vtrip dc = $&middle
  tran 20n $&trial_stop
  meas tran qread find v(q) at=$&trial_read
  let qhigh = qread gt (0.5 * v(vdd)[0])
  set qhigh = "$&qhigh"
  setplot const
  destroy all
  if $qhigh
    let upper = middle
  else
    let lower = middle
  end
  let count = count + 1
end
let trip = (lower + upper) / 2

* step sequence: two decisions in each 1 us step, q read 190 ns after each rising edge
alter vtrip dc = $&trip
tran 20n 19u
compose expect values 0 1 1 1 0 1 0 1 0 0 0 1 0
let rail = v(vdd)[0]
let errors = 0
let seq = 0
while seq lt 13
  let first = 2.45e-6 + seq * 1e-6
  let second = first + 0.5e-6
  meas tran qfirst find v(q) at=$&first
  meas tran qsecond find v(q) at=$&second
  let want = expect[seq]
  if (qfirst gt (0.5 * rail)) ne (want gt 0.5)
    let errors = errors + 1
  end
  if (qsecond gt (0.5 * rail)) ne (want gt 0.5)
    let errors = errors + 1
  end
  let seq = seq + 1
end

* R4: from q = 1, the +1, +1 and +0.2 mV decisions must not dip q or lift the gate
if v(r4_flag)[0] gt 0.5
  meas tran r4_q_min min v(q) from=16.2u to=19u
  meas tran r4_gate_on find v(xad.gate) at=16.1u
  meas tran r4_gate_max max v(xad.gate) from=16.2u to=19u
  let r4_q_dips = r4_q_min lt (0.5 * rail)
  let r4_gate_rise_v = r4_gate_max - r4_gate_on
  echo "r4_q_dips = $&r4_q_dips"
  echo "r4_gate_rise_v = $&r4_gate_rise_v"
end

if bracket gt 0
  let trip_mv = trip * 1e3
  echo "trip_mv = $&trip_mv"
  echo "errors = $&errors"
else
  echo "decide: the trip point lies outside +-100 mV, so no decision count"
end
.endc
.end
