* spirec_por: thresholds and edge count on a slow rail ramp

* Rail ramp
Vramp ramp 0 PWL(0 0 50u 1.8 60u 1.8 110u 0)
Rramp ramp vdd 100
Xpor vdd 0 rail_ok spirec_por

* stand-in for the ctrl input and the pin
Cload rail_ok 0 100f

.control
tran 10n 110u uic
linearize v(vdd) v(rail_ok)

* Thresholds at half the rail, skipping the first 2 us where both are near 0 V
meas tran von_v find v(vdd) when v(rail_ok)=0.5*v(vdd) rise=1 td=2u
meas tran voff_v find v(vdd) when v(rail_ok)=0.5*v(vdd) fall=1 td=50u
let hyst_v = von_v - voff_v
echo "von_v = $&von_v"
echo "voff_v = $&voff_v"
echo "hyst_v = $&hyst_v"

* Edges of rail_ok over the whole run (2 expected)
* The 1 mV offset keeps the all-zero start from counting as high.
let points = length(time)
let high = v(rail_ok) gt (0.5*v(vdd) + 1m)
let toggles = mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1)
echo "toggles = $&toggles"

* Worst rail_ok level more than 50 mV below voff, on both ramps
let below = v(vdd) lt (voff_v - 0.05)
let low_max_v = vecmax(v(rail_ok) * below)
echo "low_max_v = $&low_max_v"
.endc

.end
