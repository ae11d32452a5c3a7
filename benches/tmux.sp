* spirec test-mode mux, on-resistance, off leakage and break-before-make

Vvdd vdd 0 {vrail}

* Select, from the logic through 1 kOhm
* Vtsel_dc sets the mode for the operating points, Vtsel_step toggles it in the transient.
Vtsel_dc tsel_mid 0 0
Vtsel_step tsel_src tsel_mid pwl(0 0 20n 0 22n {vrail} 120n {vrail} 122n 0)
Rtsel tsel_src tsel 1k

* Inputs
Vinx inx 0 1.8
Vvref vref 0 1.8
Vpadp padp 0 0.9
Vpadn padn 0 0.9

* Test current into the outputs, zero except during the on-resistance steps
Icp 0 cp 0
Icn 0 cn 0

* stand-in for the comparator input gates
Ccp cp 0 30f
* stand-in for the comparator input gates
Ccn cn 0 30f

Xmux inx vref padp padn tsel cp cn vdd 0 spirec_tmux

.control
* Each op or tran opens a new plot, so results that must outlive it are kept as variables.
op
let vdd_v = v(vdd)
set vhi = "$&vdd_v"

* On-resistance from two operating points, 0 and 1 uA into each output
* The off inputs sit at another level, so a wrong route shows up as a large route error.
set ron_max = 0
set route_err = 0
foreach mode 0 1
  if $mode eq 0
    alter Vtsel_dc dc = 0
  else
    alter Vtsel_dc dc = $vhi
  end
  foreach level -0.05 0 0.45 0.9 1.2 1.5 1.8 2.0
    if $level lt 0.9
      set other = 0.9
    else
      set other = 0
    end
    if $mode eq 0
      alter Vinx dc = $level
      alter Vvref dc = $level
      alter Vpadp dc = $other
      alter Vpadn dc = $other
    else
      alter Vinx dc = $other
      alter Vvref dc = $other
      alter Vpadp dc = $level
      alter Vpadn dc = $level
    end
    alter Icp dc = 0
    alter Icn dc = 0
    op
    let vcp = v(cp)
    let vcn = v(cn)
    set cp0 = "$&vcp"
    set cn0 = "$&vcn"
    let err = 1000*max(abs(vcp - $level), abs(vcn - $level))
    let emax = $route_err
    if err gt emax
      let emax = err
    end
    set route_err = "$&emax"
    alter Icp dc = 1u
    alter Icn dc = 1u
    op
    let rcp = (v(cp) - $cp0)/1u
    let rcn = (v(cn) - $cn0)/1u
    echo "tsel $mode level $level rcp $&rcp rcn $&rcn"
    let rmax = $ron_max
    if rcp gt rmax
      let rmax = rcp
    end
    if rcn gt rmax
      let rmax = rcn
    end
    set ron_max = "$&rmax"
  end
end
alter Icp dc = 0
alter Icn dc = 0

* Off-path leakage, off inputs at 0 and vdd against on inputs at the other end
* A third case puts the off inputs at 2.0 V, above the supply, and is kept apart.
set leak_max = 0
set leak_2v = 0
foreach mode 0 1
  if $mode eq 0
    alter Vtsel_dc dc = 0
  else
    alter Vtsel_dc dc = $vhi
  end
  foreach pair 0 1 2
    if $pair eq 0
      set von = $vhi
      set voff = 0
    end
    if $pair eq 1
      set von = 0
      set voff = $vhi
    end
    if $pair eq 2
      set von = 0
      set voff = 2.0
    end
    if $mode eq 0
      alter Vinx dc = $von
      alter Vvref dc = $von
      alter Vpadp dc = $voff
      alter Vpadn dc = $voff
    else
      alter Vpadp dc = $von
      alter Vpadn dc = $von
      alter Vinx dc = $voff
      alter Vvref dc = $voff
    end
    op
    if $mode eq 0
      let ip = abs(i(Vpadp))*1e9
      let in = abs(i(Vpadn))*1e9
    else
      let ip = abs(i(Vinx))*1e9
      let in = abs(i(Vvref))*1e9
    end
    echo "tsel $mode off input $voff leak_na $&ip $&in"
    if $pair eq 2
      let lmax = $leak_2v
    else
      let lmax = $leak_max
    end
    if ip gt lmax
      let lmax = ip
    end
    if in gt lmax
      let lmax = in
    end
    if $pair eq 2
      set leak_2v = "$&lmax"
    else
      set leak_max = "$&lmax"
    end
  end
end

* Off input above the rail in test mode
* inx stands for inp or inn, which the source can drive above the rail while the pads are
* routed. The sweep finds how far above the rail inx may go before its off switch passes
* 100 nA, the leakage budget, and 1 uA.
alter Vtsel_dc dc = $vhi
alter Vpadp dc = 0
alter Vpadn dc = 0
alter Vvref dc = $vhi
let top_v = $vhi + 0.5
set vtop = "$&top_v"
dc Vinx $vhi $vtop 2m
let leak = abs(i(Vinx))
meas dc over_100na_v find v(inx) when leak=100n
meas dc over_1ua_v find v(inx) when leak=1u
let over_100na_mv = 1000*(over_100na_v - $vhi)
let over_1ua_mv = 1000*(over_1ua_v - $vhi)
set over_100na = "$&over_100na_mv"
set over_1ua = "$&over_1ua_mv"

* Break-before-make in both directions
alter Vtsel_dc dc = 0
alter Vinx dc = 1.8
alter Vvref dc = 1.8
alter Vpadp dc = 0.9
alter Vpadn dc = 0.9
tran 0.01n 220n
let th_lo = 0.1*$vhi
let th_hi = 0.9*$vhi
meas tran norm_p_off when v(xmux.norm_b)=$&th_hi rise=1
meas tran norm_n_off when v(xmux.norm_n)=$&th_lo fall=1
meas tran test_p_on when v(xmux.test_b)=$&th_hi fall=1
meas tran test_n_on when v(xmux.test_n)=$&th_lo rise=1
meas tran test_p_off when v(xmux.test_b)=$&th_hi rise=1
meas tran test_n_off when v(xmux.test_n)=$&th_lo fall=1
meas tran norm_p_on when v(xmux.norm_b)=$&th_hi fall=1
meas tran norm_n_on when v(xmux.norm_n)=$&th_lo rise=1
let gap_rise = (min(test_p_on, test_n_on) - max(norm_p_off, norm_n_off))*1e9
let gap_fall = (min(norm_p_on, norm_n_on) - max(test_p_off, test_n_off))*1e9
let gap = min(gap_rise, gap_fall)
echo "gap_rise_ns $&gap_rise gap_fall_ns $&gap_fall"

echo "route_err_mv = $route_err"
echo "ron_max_ohm = $ron_max"
echo "leak_max_na = $leak_max"
echo "leak_2v_na = $leak_2v"
echo "above_rail_100na_mv = $over_100na"
echo "above_rail_1ua_mv = $over_1ua"
echo "bbm_gap_ns = $&gap"
.endc
.end
