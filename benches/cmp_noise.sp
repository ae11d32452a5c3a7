* spirec_cmp input-referred noise about the trip point, an estimate from .noise
* The preamp integrates for a short window, which .noise cannot follow, so we freeze it at its
* mean level in that window and weight the frozen spectrum by the window's sinc^2. The latch's
* kT/C at the decision is added through the preamp gain. No noise transient is run.

.csparam vrail = {vrail}

* Noise slower than 1 kHz drifts the offset over more than a whole trim, so it is left out
.csparam low_frequency = 1k

* supply
Vdd vdd 0 {vrail}

* clock via 1 kOhm, high at t = 0, rising again at 45 ns
Vclk clk_drive 0 PULSE({vrail} 0 5n 2n 2n 38n 1u)
Rclk clk_drive clk 1k

* inputs at 1.6 V (or the rail, if lower) through 2 kOhm each, about the tester's 1 kOhm
* plus the test mux in a trim. Their thermal noise is counted.
Vcm inn_drive 0 dc {min(1.6, vrail)}
Vdiff inp_drive inn_drive dc 0 ac 1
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

* preamp hold for the frozen operating point
* The 1 MH chokes set the DC level of fa and fb and leave both nodes floating above a few
* kHz, so they integrate as in evaluation. Rhold keeps the chokes out of the transients.
* Larger chokes stall the transients.
Vhold hold 0 dc 0
Rhold hold hold_l 1e12 noisy=0
Lhold_a hold_l xdut.fa 1e6
Lhold_b hold_l xdut.fb 1e6

* probe of the latch output pair
Iport outn outp dc 0 ac 0

* ngspice runs no .noise with its KLU solver
.option noinit sparse

.control
setplot const
let delta = 2m
let half = vrail/2
let tenth = vrail/10
save v(clk) v(xdut.fa) v(xdut.fb) v(outp)

* A failed measure keeps the value it had, so each one starts from an impossible value and
* is checked, and so is every analysis, because a figure from a broken run must not print.

* window and gain from decisions at +delta and -delta
* The window opens when the clock crosses half the rail and closes when the winning output
* reaches a tenth of it, where the latch leaves reset and takes over from the preamp.
alter vdiff dc = delta
tran 20p 50n
let stop_time = time[length(time) - 1]
let window_open = -1
let window_close = -1
let split_high = 1e9
let middle_mean = -1
let split = v(xdut.fa) - v(xdut.fb)
let middle = (v(xdut.fa) + v(xdut.fb))/2
meas tran window_open when v(clk)=$&half rise=1
meas tran window_close when v(outp)=$&tenth rise=1 td=30n
set open_time = "$&window_open"
set close_time = "$&window_close"
meas tran split_high find split at=$close_time
meas tran middle_mean avg middle from=$open_time to=$close_time
if stop_time < 49.9n
  echo "cmp_noise: transient at +delta stopped at $&stop_time s"
  quit 1
end
if window_close <= window_open
  echo "cmp_noise: no decision at +delta"
  quit 1
end
if abs(split_high) > 1
  echo "cmp_noise: preamp split at +delta not found"
  quit 1
end
if middle_mean <= 0
  echo "cmp_noise: preamp level not found"
  quit 1
end
set split_high_value = "$&split_high"
set middle_value = "$&middle_mean"

setplot const
alter vdiff dc = -delta
tran 20p 50n
let stop_time = time[length(time) - 1]
let split_low = 1e9
let split = v(xdut.fa) - v(xdut.fb)
meas tran split_low find split at=$close_time
if stop_time < 49.9n
  echo "cmp_noise: transient at -delta stopped at $&stop_time s"
  quit 1
end
if abs(split_low) > 1
  echo "cmp_noise: preamp split at -delta not found"
  quit 1
end
set split_low_value = "$&split_low"

* A higher inp discharges fa faster, so the split falls with the input
setplot const
let gain = ($split_low_value - $split_high_value)/(2*delta)
let balance = delta*($split_high_value + $split_low_value)/($split_high_value - $split_low_value)
let evaluation = $close_time - $open_time
if gain <= 0
  echo "cmp_noise: preamp gain $&gain is not positive"
  quit 1
end

* frozen preamp at its balance point, clock high
let points = 0
alter vdiff dc = balance
alter vhold dc = $middle_value
alter rhold = 1m
save all
noise v(xdut.fa,xdut.fb) vdiff dec 40 1k 100G
setplot previous
let points = length(inoise_spectrum)
if points < 321
  echo "cmp_noise: noise analysis incomplete"
  quit 1
end
if vecmin(inoise_spectrum) <= 0
  echo "cmp_noise: input-referred noise density not positive"
  quit 1
end

* integrator constant gm/C, then the window that gives the measured gain
* It is read above 1 MHz, where the chokes no longer lift the node's impedance.
let integrator = vecmax((frequency ge 1meg)*onoise_spectrum/inoise_spectrum*2*pi*frequency)
let window = gain/integrator

* sinc^2 of the window, replaced by its mean 1/(2x^2) past x = 2.25 pi, where the two agree
let x = pi*frequency*window
let lobe = x le 2.25*pi
let weight = lobe*(sin(x)/x)^2 + (1 - lobe)*0.5/(x*x)
let density = (frequency ge low_frequency)*weight*inoise_spectrum*inoise_spectrum

* trapezoids over the analysis points
let last = points - 1
let widths = frequency[1,last] - frequency[0,last - 1]
let sides = density[1,last] + density[0,last - 1]
let preamp_variance = mean(widths*sides/2)*last
if preamp_variance <= 0
  echo "cmp_noise: preamp noise not positive"
  quit 1
end
let floor_nv = 1e9*vecmin(inoise_spectrum)
set window_value = "$&window"
set preamp_value = "$&preamp_variance"
set floor_value = "$&floor_nv"

* latch output pair, with the chokes shorted so that fa and fb stay quiet
* The pair's capacitance is read at 1 GHz, near the latch's regeneration rate.
setplot const
let port_c = 0
alter lhold_a = 1p
alter lhold_b = 1p
alter vdiff ac = 0
alter iport ac = 1
ac lin 1 1G 1G
let port_c = real(imag(1/v(outp,outn))/(2*pi*frequency))
if port_c <= 0
  echo "cmp_noise: latch pair capacitance not found"
  quit 1
end
let kelvin = @rclk[temp] + 273.15
set port_value = "$&port_c"
set kelvin_value = "$&kelvin"

setplot const
let latch_c = $port_value
let latch_variance = 1.380649e-23*$kelvin_value/latch_c/(gain*gain)
let preamp_variance = $preamp_value
let noise_mv_rms = 1e3*sqrt(preamp_variance + latch_variance)
let noise_preamp_mv_rms = 1e3*sqrt(preamp_variance)
let noise_latch_mv_rms = 1e3*sqrt(latch_variance)
let noise_gain = gain
let noise_window_ns = 1e9*$window_value
let noise_evaluation_ns = 1e9*evaluation
let noise_latch_ff = 1e15*latch_c
let noise_floor_nv_rthz = $floor_value
let noise_balance_mv = 1e3*balance
echo "noise_mv_rms = $&noise_mv_rms"
echo "noise_preamp_mv_rms = $&noise_preamp_mv_rms"
echo "noise_latch_mv_rms = $&noise_latch_mv_rms"
echo "noise_gain = $&noise_gain"
echo "noise_window_ns = $&noise_window_ns"
echo "noise_evaluation_ns = $&noise_evaluation_ns"
echo "noise_latch_ff = $&noise_latch_ff"
echo "noise_floor_nv_rthz = $&noise_floor_nv_rthz"
echo "noise_balance_mv = $&noise_balance_mv"
.endc

.end
