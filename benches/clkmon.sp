* spirec_clkmon: trip, hold, return and current of the missing-clock monitor
.param vlow=0.964

* Rails: the corner's V_off (vlow), the top of the range, and 1.8 V for the current
Vrail_low rail_low 0 {vlow}
Vrail_top rail_top 0 1.9
Vrail_iq rail_iq 0 1.8
Vmon_iq rail_iq mon_iq 0

* Clock sequence on vlow and 1.9 V: 2 MHz, 400 ns phases, stopped high at 12.65 us,
* restarted at 16.65 us, stopped low at 19.65 us, restarted at 23.65 us
Vclk_level clk_level 0 PWL(0 0
+ 250n 0 251n 1 500n 1 501n 0 750n 0 751n 1 1000n 1 1001n 0 1250n 0 1251n 1 1500n 1 1501n 0 1750n 0 1751n 1 2000n 1 2001n 0 2250n 0 2251n 1 2500n 1 2501n 0 2750n 0 2751n 1 3000n 1 3001n 0 3250n 0 3251n 1 3500n 1 3501n 0 3750n 0 3751n 1 4000n 1 4001n 0 4250n 0 4251n 1 4500n 1 4501n 0 4750n 0 4751n 1 5000n 1 5001n 0 5250n 0 5251n 1 5500n 1 5501n 0 5750n 0 5751n 1
+ 6000n 1 6001n 0 6400n 0 6401n 1 6800n 1 6801n 0 7200n 0 7201n 1 7600n 1 7601n 0 8000n 0 8001n 1 8400n 1 8401n 0 8800n 0 8801n 1 9200n 1 9201n 0 9600n 0 9601n 1 10000n 1 10001n 0 10400n 0 10401n 1 10800n 1 10801n 0 11200n 0 11201n 1 11600n 1 11601n 0 12000n 0 12001n 1 12400n 1 12401n 0
+ 12650n 0 12651n 1
+ 16650n 1 16651n 0 16900n 0 16901n 1 17150n 1 17151n 0 17400n 0 17401n 1 17650n 1 17651n 0 17900n 0 17901n 1 18150n 1 18151n 0 18400n 0 18401n 1 18650n 1 18651n 0 18900n 0 18901n 1 19150n 1 19151n 0 19400n 0 19401n 1
+ 19650n 1 19651n 0
+ 23650n 0 23651n 1 23900n 1 23901n 0 24150n 0 24151n 1 24400n 1 24401n 0 24650n 0 24651n 1 24900n 1 24901n 0 25150n 0 25151n 1 25400n 1 25401n 0)

* Clock pins, driven as the macro's harness does, from a kit buffer on each rail
Bclk_low clk_in_low 0 v = v(clk_level) * v(rail_low)
Bclk_top clk_in_top 0 v = v(clk_level) * v(rail_top)
Vclk_iq clk_level_iq 0 PULSE(0 1 250n 1n 1n 249n 500n)
Bclk_iq clk_in_iq 0 v = v(clk_level_iq) * v(rail_iq)
Xpin_low clk_in_low 0 0 rail_low rail_low clk_low sky130_fd_sc_hd__buf_2
Xpin_top clk_in_top 0 0 rail_top rail_top clk_top sky130_fd_sc_hd__buf_2
Xpin_iq clk_in_iq 0 0 rail_iq rail_iq clk_iq sky130_fd_sc_hd__buf_2

* Monitors, started from the operating point, so their start-up is not covered here
Xlow clk_low rail_low 0 alive_low spirec_clkmon
Xtop clk_top rail_top 0 alive_top spirec_clkmon
Xiq clk_iq mon_iq 0 alive_iq spirec_clkmon

* alive loads: wire and the logic's input cell
Cwire_low alive_low 0 10f
Cwire_top alive_top 0 10f
Cwire_iq alive_iq 0 10f
Xin_low alive_low 0 0 rail_low rail_low in_low sky130_fd_sc_hd__buf_1
Xin_top alive_top 0 0 rail_top rail_top in_top sky130_fd_sc_hd__buf_1
Xin_iq alive_iq 0 0 rail_iq rail_iq in_iq sky130_fd_sc_hd__buf_1

.control
save v(rail_low) v(clk_low) v(alive_low) v(rail_top) v(clk_top) v(alive_top) i(Vmon_iq)
tran 1n 25.7u 0 10n

* Current of the 1.8 V instance over 30 whole clock periods
meas tran current_a avg i(Vmon_iq) from=10u to=25u
let current_ua = current_a * 1e6
echo "current_ua = $&current_ua"

* Every figure below is taken from the waveforms without meas, because a failed meas keeps
* its old value. A case that cannot be measured scores the run's length (25.7 us, or 51.4
* clock periods), or one false trip, so that it fails its row.
let run_us = 25.7
let trip_worst_us = 0
let false_trips = 0
let return_periods = 0
let points = length(time)
foreach inst low top
  let rail = v(rail_{$inst})
  let high = v(alive_{$inst}) gt 0.5 * rail
  let clock = v(clk_{$inst}) gt 0.5 * rail

  * Stopped high: the last rising edge, then alive's fall
  let edge = vecmin(time + (1 - clock * (time gt 12.6u)))
  let fall = vecmin(time + (1 - (1 - high) * (time gt edge) * (time lt 16.65u)))
  let was_high = vecmin(high + 2 * (time lt edge) + 2 * (time gt edge + 10n))
  let trip = (fall - edge) * 1e6
  if was_high < 0.5
    echo "alive_{$inst} was already low at the last rising clock edge"
    let trip = run_us
  end
  if fall > 0.5
    echo "alive_{$inst} never fell with the clock stopped high"
    let trip = run_us
  end
  if edge > 0.5
    echo "clk_{$inst} has no rising edge at 12.65 us"
    let trip = run_us
  end
  echo "trip_high_{$inst}_us = $&trip"
  let trip_worst_us = trip_worst_us * (trip_worst_us ge trip) + trip * (trip gt trip_worst_us)

  * Stopped low: the last falling edge, then alive's fall
  let edge = vecmin(time + (1 - (1 - clock) * (time gt 19.6u)))
  let fall = vecmin(time + (1 - (1 - high) * (time gt edge) * (time lt 23.65u)))
  let was_high = vecmin(high + 2 * (time lt edge) + 2 * (time gt edge + 10n))
  let trip = (fall - edge) * 1e6
  if was_high < 0.5
    echo "alive_{$inst} was already low at the last falling clock edge"
    let trip = run_us
  end
  if fall > 0.5
    echo "alive_{$inst} never fell with the clock stopped low"
    let trip = run_us
  end
  if edge > 0.5
    echo "clk_{$inst} has no falling edge at 19.65 us"
    let trip = run_us
  end
  echo "trip_low_{$inst}_us = $&trip"
  let trip_worst_us = trip_worst_us * (trip_worst_us ge trip) + trip * (trip gt trip_worst_us)

  * Running clock, 1 us after each start: falls of alive, and alive low as a window opens
  let running = ((time gt 1u) and (time lt 12.65u)) or ((time gt 17.65u) and (time lt 19.65u)) or (time gt 24.65u)
  let falls = mean(high[0,points-2] * (1 - high[1,points-1]) * running[1,points-1]) * (points - 1)
  let low_at_1 = 1 - vecmin(high + 2 * (time lt 1u) + 2 * (time gt 1.01u))
  let low_at_17 = 1 - vecmin(high + 2 * (time lt 17.65u) + 2 * (time gt 17.66u))
  let low_at_24 = 1 - vecmin(high + 2 * (time lt 24.65u) + 2 * (time gt 24.66u))
  let count = falls + low_at_1 + low_at_17 + low_at_24
  echo "false_trips_{$inst} = $&count"
  let false_trips = false_trips + count

  * Restarts: the first edge, then alive above half the rail
  let edge = vecmin(time + (1 - (1 - clock) * (time gt 16.6u)))
  let rise = vecmin(time + (1 - high * (time ge edge) * (time lt 19.65u)))
  let periods = (rise - edge) / 500n
  if rise > 0.5
    echo "alive_{$inst} did not return after the restart at 16.65 us"
    let periods = run_us / 0.5
  end
  let return_periods = return_periods * (return_periods ge periods) + periods * (periods gt return_periods)
  let edge = vecmin(time + (1 - clock * (time gt 23.6u)))
  let rise = vecmin(time + (1 - high * (time ge edge)))
  let periods = (rise - edge) / 500n
  if rise > 0.5
    echo "alive_{$inst} did not return after the restart at 23.65 us"
    let periods = run_us / 0.5
  end
  let return_periods = return_periods * (return_periods ge periods) + periods * (periods gt return_periods)
end
echo "trip_worst_us = $&trip_worst_us"
echo "false_trips = $&false_trips"
echo "return_periods = $&return_periods"
.endc

.end
