* spirec_cmp trip point against trim code
* Each step starts from an operating point with the clock high, so fa, fb and the trim
* bottom plates begin discharged. Precharge then lifts the off units' floating bottom plates
* the way they sit in continuous operation, and the decision on the next rising edge is read.

.csparam vcm = {min(1.6, vrail)}
.csparam vrail = {vrail}

* The rectifier model's run sets model_code > 0. It bisects only the codes model_code - 2 and
* model_code, at reltol=1e-4 with a 20 ns step as the trim and decision benches do, which is
* about 15 times faster and moves each trip point by about 0.05 mV.
.param model_code=0
.csparam model_code = {model_code}

* supply
Vdd vdd 0 {vrail}

* clock through a kit clkbuf_4 on the rail and the 15 fF wire, as in the macro; high at t = 0,
* rising again at 260 ns
Vclk clk_drive 0 PULSE({vrail} 0 10n 1n 1n 249n 500n)
Xclk_driver clk_drive 0 0 vdd vdd clk sky130_fd_sc_hd__clkbuf_4
Cw_clk clk 0 15f

* inputs via the test mux's on-resistance
* inn is held at the common mode and the differential source rides on inp, as in operation,
* where inn is the rail and inp the terminal
Vcm inn_drive 0 dc {min(1.6, vrail)}
Vdiff inp_drive inn_drive dc 0
Rinp inp_drive inp 2k
Rinn inn_drive inn 2k

* code bits, 0 or 1 scaled to the rail
Vk0 k0 0 dc 0
Vk1 k1 0 dc 0
Vk2 k2 0 dc 0
Vk3 k3 0 dc 0
Vk4 k4 0 dc 1
Ec0 c0 0 k0 0 {vrail}
Ec1 c1 0 k1 0 {vrail}
Ec2 c2 0 k2 0 {vrail}
Ec3 c3 0 k3 0 {vrail}
Ec4 c4 0 k4 0 {vrail}

Xdut inp inn clk c0 c1 c2 c3 c4 outp outn vdd 0 spirec_cmp

* stand-in for the SR latch input of spirec_adiode
Clatp outp 0 5f
Clatn outn 0 5f

.option noinit

.control
save v(outp) v(outn)
setplot const
let undecided = 0
let trips = vector(5)
let codes = vector(5)
let codes[0] = 0
let codes[1] = 15
let codes[2] = 16
let codes[3] = 17
let codes[4] = 31

let count = 5
let tran_step = 0.1e-9
if model_code > 0
  option reltol=1e-4
  let tran_step = 20e-9
  let count = 2
  let codes[0] = model_code - 2
  let codes[1] = model_code
end

let index = 0
while index < count
  setplot const
  let code = codes[index]
  let rest = code
  alter vk0 dc = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alter vk1 dc = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alter vk2 dc = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alter vk3 dc = rest - 2*floor(rest/2)
  let rest = floor(rest/2)
  alter vk4 dc = rest - 2*floor(rest/2)

  * bisection over +-120 mV, 15 steps to about 7 uV
  let low = -0.12
  let high = 0.12
  let step = 0
  while step < 15
    setplot const
    let middle = (low + high)/2
    alter vdiff dc = middle
    tran $&tran_step 460n
    meas tran p_end find v(outp) at=455n
    meas tran n_end find v(outn) at=455n
    set p_level = "$&p_end"
    set n_level = "$&n_end"
    setplot const
    let won = $p_level - ($n_level)
    if abs(won) < vrail/2
      let undecided = undecided + 1
    end
    if won > 0
      let high = middle
    else
      let low = middle
    end
    let step = step + 1
  end
  let trip = 1000*(low + high)/2
  let trips[index] = trip
  echo "trip at code $&code: $&trip mV"
  let index = index + 1
end

if model_code > 0
  let model_trip_mv = trips[1]
  let model_lsb_mv = (trips[1] - trips[0])/2
  echo "model_trip_mv = $&model_trip_mv"
  echo "model_lsb_mv = $&model_lsb_mv"
  echo "undecided = $&undecided"
else
  let trip16_mv = trips[2]
  let lsb_mv = (trips[3] - trips[1])/2
  let reach_mv = trips[2] - trips[0]
  if trips[4] - trips[2] < reach_mv
    let reach_mv = trips[4] - trips[2]
  end
  let monotonic = 0
  if trips[1] > trips[0]
    if trips[2] > trips[1]
      if trips[3] > trips[2]
        if trips[4] > trips[3]
          let monotonic = 1
        end
      end
    end
  end
  let trip0_mv = trips[0]
  let trip15_mv = trips[1]
  let trip17_mv = trips[3]
  let trip31_mv = trips[4]
  echo "trip0_mv = $&trip0_mv"
  echo "trip15_mv = $&trip15_mv"
  echo "trip16_mv = $&trip16_mv"
  echo "trip17_mv = $&trip17_mv"
  echo "trip31_mv = $&trip31_mv"
  echo "lsb_mv = $&lsb_mv"
  echo "reach_mv = $&reach_mv"
  echo "monotonic = $&monotonic"
  echo "undecided = $&undecided"
end
.endc

.end
