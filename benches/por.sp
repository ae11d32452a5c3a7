* spirec_por: thresholds and edge count on slow and fast rail ramps

* Rail ramp: 0.2 V/ms up and down, then 36 mV/us up and down
Vramp ramp 0 PWL(0 0 9m 1.8 9.5m 1.8 18.5m 0 18.6m 0 18.65m 1.8 18.66m 1.8 18.71m 0)
Rramp ramp vdd 100
Xpor vdd 0 rail_ok spirec_por

* stand-in for the ctrl input and the pin
Cload rail_ok 0 100f

.control
tran 100n 18.71m uic
linearize v(vdd) v(rail_ok)

* Thresholds at half the rail, skipping the first 0.2 ms where both are near 0 V
meas tran von_v find v(vdd) when v(rail_ok)=0.5*v(vdd) rise=1 td=0.2m
meas tran voff_v find v(vdd) when v(rail_ok)=0.5*v(vdd) fall=1 td=9m
meas tran von_fast_v find v(vdd) when v(rail_ok)=0.5*v(vdd) rise=1 td=18.6m
meas tran voff_fast_v find v(vdd) when v(rail_ok)=0.5*v(vdd) fall=1 td=18.66m
let hyst_v = von_v - voff_v
let hyst_fast_v = von_fast_v - voff_fast_v
echo "von_v = $&von_v"
echo "voff_v = $&voff_v"
echo "hyst_v = $&hyst_v"
echo "von_fast_v = $&von_fast_v"
echo "voff_fast_v = $&voff_fast_v"
echo "hyst_fast_v = $&hyst_fast_v"

* Edges of rail_ok over the whole run (4 expected)
* A level counts as high only 10 mV above half the rail and with the rail above 0.1 V,
* because at 85 C leakage leaves rail_ok a few mV up while the rail sits at 0 V.
let points = length(time)
let high = (v(rail_ok) gt (0.5*v(vdd) + 10m)) and (v(vdd) gt 0.1)
let toggles = mean(abs(high[1,points-1] - high[0,points-2])) * (points - 1)
echo "toggles = $&toggles"

* Worst rail_ok level more than 50 mV below voff, on the slow ramps
let below = (v(vdd) lt (voff_v - 0.05)) * (time lt 18.5m)
let low_max_v = vecmax(v(rail_ok) * below)
echo "low_max_v = $&low_max_v"

* The same on the fast rise, where the stacks couple the rail into the sense node
let below_fast = (v(vdd) lt (voff_v - 0.05)) * (time gt 18.6m) * (time lt 18.65m)
let low_max_fast_v = vecmax(v(rail_ok) * below_fast)
echo "low_max_fast_v = $&low_max_fast_v"
.endc

.end
