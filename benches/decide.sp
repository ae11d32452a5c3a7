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

* differential input about 1.6 V: trip point (altered) plus the step sequence from 2 us, which
* holds every ordered pair of the four levels (+-800 and +-1 mV) once, then the R4 steps from
* 19 us (+1, +1 and +0.2 mV after the sequence's last +800 mV has set the latch). With
* seq_delay = 0 each step comes 9 ns before a falling clock edge; the control section also
* runs it 19 and 134 ns later, 10 and 125 ns after the edge.
.param seq_delay=0
Vcm cm 0 1.6
Vtrip dt 0 dc 0
Vseq dn dt pwl(
+ 0 0 2u 0 2.001u 0.8 3.000u 0.8 3.001u 0.8 4.000u 0.8 4.001u -0.8 5.000u -0.8 5.001u 0.8
+ 6.000u 0.8 6.001u 0.001 7.000u 0.001 7.001u 0.8 8.000u 0.8 8.001u -0.001 9.000u -0.001
+ 9.001u -0.8 10.000u -0.8 10.001u -0.8 11.000u -0.8 11.001u 0.001 12.000u 0.001
+ 12.001u -0.8 13.000u -0.8 13.001u -0.001 14.000u -0.001 14.001u 0.001 15.000u 0.001
+ 15.001u 0.001 16.000u 0.001 16.001u -0.001 17.000u -0.001 17.001u -0.001 18.000u -0.001
+ 18.001u 0.8 19.000u 0.8 19.001u 0.001 21.000u 0.001 21.001u 0.0002 22.000u 0.0002) td={seq_delay}
Einp inp_src cm dn 0 0.5
Einn inn_src cm dn 0 -0.5
Rinp inp_src inx 100
Rinn inn_src vref 100

* clock: high at the start, falling at 10 ns + n * 500 ns and rising at 260 ns + n * 500 ns,
* through a kit clkbuf_4 on the rail and the 15 fF wire, as the macro drives clk_a and clk_b.
* Each run starts from an operating point in evaluation, so the first precharge lifts the
* floating bottom plates of the switched-off trim units to where they sit in continuous
* operation.
Vclk clk_src 0 pulse({vrail} 0 10n 1n 1n 249n 500n)
Xclk_driver clk_src 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cw_clk clk 0 15f

* test mux on its normal path, comparator, active diode as the latch load (switch held off)
Xmux inx vref 0 0 0 cp cn vdd 0 spirec_tmux
Xcmp cp cn clk c0 c1 c2 c3 c4 outp outn vdd 0 spirec_cmp
* With r4 = 1 the driver is enabled, so that a dip of q shows on the gate. The switch
* terminal then sits at the rail, so a closed switch carries no current.
.param r4=0
.csparam r4_run = {r4}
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
let lsb = 2.857e-3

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

* step sequence at each of the three phases: two decisions in each 1 us step, q read 190 ns
* after each rising edge. Counts made in a run's plot are carried out of it as strings,
* because that plot is destroyed before the next run.
let errors_before_fall = 0
let errors_early_precharge = 0
let errors_late_precharge = 0
let phase = 0
while phase lt 3
  * a new delay needs the deck read again, which drops every alter, so they follow it
  if phase eq 0
    alterparam seq_delay=0
  end
  if phase eq 1
    alterparam seq_delay=19n
  end
  if phase eq 2
    alterparam seq_delay=134n
  end
  reset
  alter vtrip dc = $&trip
  alter vb0 dc = $&level0
  alter vb1 dc = $&level1
  alter vb2 dc = $&level2
  alter vb3 dc = $&level3
  alter vb4 dc = $&level4
  let seq_stop = 19e-6
  if phase eq 0
    if r4_run gt 0.5
      let seq_stop = 22e-6
    end
  end
  tran 20n $&seq_stop
  compose expect values 1 1 0 1 1 1 0 0 0 1 0 0 1 1 0 0 1
  let rail = v(vdd)[0]
  let wrong = 0
  let seq = 0
  while seq lt 17
    let first = 2.45e-6 + seq * 1e-6
    let second = first + 0.5e-6
    meas tran qfirst find v(q) at=$&first
    meas tran qsecond find v(q) at=$&second
    let want = expect[seq]
    if (qfirst gt (0.5 * rail)) ne (want gt 0.5)
      let wrong = wrong + 1
      echo "decide: wrong first decision, phase $&phase, step $&seq"
    end
    if (qsecond gt (0.5 * rail)) ne (want gt 0.5)
      let wrong = wrong + 1
      echo "decide: wrong second decision, phase $&phase, step $&seq"
    end
    let seq = seq + 1
  end

  * R4: from q = 1, the +1, +1 and +0.2 mV decisions must not dip q or lift the gate
  if phase eq 0
    if r4_run gt 0.5
      meas tran r4_q_min min v(q) from=19.2u to=22u
      meas tran r4_gate_on find v(xad.gate) at=19.1u
      meas tran r4_gate_max max v(xad.gate) from=19.2u to=22u
      let r4_q_dips = r4_q_min lt (0.5 * rail)
      let r4_gate_rise_v = r4_gate_max - r4_gate_on
      echo "r4_q_dips = $&r4_q_dips"
      echo "r4_gate_rise_v = $&r4_gate_rise_v"
    end
  end
  set wrong_text = "$&wrong"
  setplot const
  destroy all
  if phase eq 0
    let errors_before_fall = $wrong_text
  end
  if phase eq 1
    let errors_early_precharge = $wrong_text
  end
  if phase eq 2
    let errors_late_precharge = $wrong_text
  end
  let phase = phase + 1
end
let errors = errors_before_fall + errors_early_precharge + errors_late_precharge

if bracket gt 0
  let trip_mv = trip * 1e3
  echo "trip_mv = $&trip_mv"
  echo "errors_before_fall = $&errors_before_fall"
  echo "errors_early_precharge = $&errors_early_precharge"
  echo "errors_late_precharge = $&errors_late_precharge"
  echo "errors = $&errors"
else
  echo "decide: the trip point lies outside +-100 mV, so no decision count"
end
.endc
.end
