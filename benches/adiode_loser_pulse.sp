* spirec_adiode against a stand-in losing pulse of loser_share of the rail, at a low rail
* Run with --at vrail=V --at loser_share=S. Both outputs rise together to S times the rail in
* 20 ns and sit there 10 ns, then the winner goes to the rail and the loser back to 0 in 10 ns.

.param loser_share=0.6
.param peak={loser_share * vrail}
.csparam vrail = {vrail}

Vvout vout 0 {vrail}
Vrst rst_src 0 pwl(0 {vrail} 10n {vrail} 12n 0)
Rrst rst_src rst 1k
Ven drv_en 0 dc {vrail}

* clean set at 50 ns, three outp-winning pulses from 300 ns, clean reset at 1000 ns, three
* outn-winning pulses from 1300 ns; every pulse returns low 100 ns after it starts
Vdp dp_src 0 pwl(0 0 50n 0 60n {vrail} 150n {vrail} 160n 0
+ 300n 0 320n {peak} 330n {peak} 340n {vrail} 400n {vrail} 410n 0
+ 500n 0 520n {peak} 530n {peak} 540n {vrail} 600n {vrail} 610n 0
+ 700n 0 720n {peak} 730n {peak} 740n {vrail} 800n {vrail} 810n 0
+ 1300n 0 1320n {peak} 1330n {peak} 1340n 0
+ 1500n 0 1520n {peak} 1530n {peak} 1540n 0
+ 1700n 0 1720n {peak} 1730n {peak} 1740n 0)
Rdp dp_src dp 1k
Vdn dn_src 0 pwl(0 0 300n 0 320n {peak} 330n {peak} 340n 0
+ 500n 0 520n {peak} 530n {peak} 540n 0
+ 700n 0 720n {peak} 730n {peak} 740n 0
+ 1000n 0 1010n {vrail} 1100n {vrail} 1110n 0
+ 1300n 0 1320n {peak} 1330n {peak} 1340n {vrail} 1400n {vrail} 1410n 0
+ 1500n 0 1520n {peak} 1530n {peak} 1540n {vrail} 1600n {vrail} 1610n 0
+ 1700n 0 1720n {peak} 1730n {peak} 1740n {vrail} 1800n {vrail} 1810n 0)
Rdn dn_src dn 1k
* comparator output wires and the logic input on q, as in the macro
Cw_dp dp 0 4f
Cw_dn dn 0 4f
Cq q 0 10f

* switch terminal at the rail, so a closed switch carries no current
Vsrc src 0 {vrail}
Rsrc src inx 10

Xad inx vout 0 dp dn rst drv_en q spirec_adiode

.tran 0.05n 1900n

.control
run
meas tran q_set find v(q) at=290n
meas tran q_reset find v(q) at=1290n
meas tran gate_on find v(xad.gate) at=290n
meas tran gate_off find v(xad.gate) at=1290n
meas tran q_set_min min v(q) from=295n to=990n
meas tran gate_set_max max v(xad.gate) from=295n to=990n
meas tran q_reset_max max v(q) from=1295n to=1900n
meas tran gate_reset_min min v(xad.gate) from=1295n to=1900n
let half = vrail / 2
let set_and_reset = (q_set gt half) and (q_reset lt half)
let q_dips = q_set_min lt half
let q_rises = q_reset_max gt half
let gate_rise_v = gate_set_max - gate_on
let gate_dip_v = gate_off - gate_reset_min
echo "set_and_reset = $&set_and_reset"
echo "q_dips = $&q_dips"
echo "q_rises = $&q_rises"
echo "gate_rise_v = $&gate_rise_v"
echo "gate_dip_v = $&gate_dip_v"
.endc
.end
