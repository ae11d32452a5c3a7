* spirec_ctrl on kit cells: drv_en start-up and comparator clocks at the rail {vrail}

.param vio = 1.8

* Rail and MCU-side pins
Vsupply vdd 0 {vrail}
Vclk clk_source 0 PULSE(0 {vio} 0 2n 2n 248n 500n)
Rclk clk_source clk 1k
Vrst rst_source 0 PWL(0 0 1.75u 0 1.752u {vio})
Rrst rst_source rst_n 1k
Vtest test_source 0 0
Rtest test_source test_en 1k
Vsel sel_source 0 0
Rsel sel_source test_sel 1k

* rail_ok comes from the detector at the rail's level
Vrelease release 0 PWL(0 0 1.25u 0 1.252u 1)
Brail_ok rail_ok_source 0 V = v(vdd) * v(release)
Rrail_ok rail_ok_source rail_ok 1k

* the clock monitor sees the running clock
Balive alive 0 V = v(vdd)

* Latch states held by the active diodes
Bq_a q_a 0 V = v(vdd)
Bq_b q_b 0 V = 0

Xctrl clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b drv_en tsel_a
+ tsel_b cmp_out vdd 0 spirec_ctrl

* Stand-ins for the next stages' inputs: comparator clock, SR latch reset, driver gating,
* test mux select and the cmp_out pin
Cclk_a clk_a 0 50f
Cclk_b clk_b 0 50f
Crst_a rst_a 0 5f
Crst_b rst_b 0 5f
Cdrv_en drv_en 0 20f
Ctsel_a tsel_a 0 10f
Ctsel_b tsel_b 0 10f
Ccmp_out cmp_out 0 500f

.control
* The kit flops race through on a falling clock edge when the step is 1 ns or more, so the
* step is held at 0.2 ns.
tran 0.2n 8u
linearize v(vdd) v(drv_en) v(clk_a) v(clk_b) v(cmp_out) v(rst_a)

* First time drv_en is above half the rail (the sum is huge if it never gets there)
let drv_high = v(drv_en) gt 0.5*v(vdd)
let drv_en_rise_us = vecmin(time + 1 - drv_high) * 1e6
echo "drv_en_rise_us = $&drv_en_rise_us"

* Rising edges of the comparator clocks from 4 us to 8 us (8 expected)
let points = length(time)
let later = time[1,points-1]
let window = (later ge 4u) and (later lt 8u)
let high_a = v(clk_a) gt 0.5*v(vdd)
let high_b = v(clk_b) gt 0.5*v(vdd)
let clk_a_pulses = mean(((high_a[1,points-1] - high_a[0,points-2]) gt 0.5) and window) * (points-1)
let clk_b_pulses = mean(((high_b[1,points-1] - high_b[0,points-2]) gt 0.5) and window) * (points-1)
echo "clk_a_pulses = $&clk_a_pulses"
echo "clk_b_pulses = $&clk_b_pulses"

* Output levels at the end
let cmp_out_v = v(cmp_out)[points-1]
let rst_a_v = v(rst_a)[points-1]
echo "cmp_out_v = $&cmp_out_v"
echo "rst_a_v = $&rst_a_v"
.endc

.end
