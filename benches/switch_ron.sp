* spirec switch on-resistance, active diode PMOS and NVC NMOS

* Rail and controls
Vvout vout 0 {vrail}
* reset for the first 10 ns, so the latch starts from q = 0
Vrst rst_src 0 pwl(0 {vrail} 10n {vrail} 12n 0)
Rrst rst_src rst 1k
Ven en_src 0 pwl(0 0 20n 0 22n {vrail})
Ren en_src drv_en 1k
* set pulse, as a comparator outp decision
Vdp dp_src 0 pwl(0 0 40n 0 43n {vrail} 80n {vrail} 83n 0)
Rdp dp_src dp 1k
Vdn dn_src 0 0
Rdn dn_src dn 1k
* stand-in for the logic input on q
Cq q 0 5f

* Active diode carrying 1 mA from inx into the rail
Xad inx vout 0 dp dn rst drv_en q spirec_adiode
Ip 0 inx 1m

* NVC with inn at the rail, 1 mA drawn out of inp through MN1
Vinn inn 0 {vrail}
Xnvc inp inn 0 spirec_nvc
In inp 0 1m

* Active diode held open (drv_en low) with its terminal at 0 V, as on the idle half-cycle
Vvout_off vout_off 0 {vrail}
Vinx_off inx_off 0 0
Xad_off inx_off vout_off 0 0 0 0 0 q_off spirec_adiode
Cq_off q_off 0 5f

.tran 0.1n 300n
.meas tran vinx avg v(inx) from=250n to=300n
.meas tran vn avg v(inp) from=250n to=300n
.meas tran rp_ohm param='(vinx-vrail)/1e-3'
.meas tran rn_ohm param='-vn/1e-3'
.meas tran i_leak avg i(vinx_off) from=250n to=300n
.meas tran i_rail avg i(vvout_off) from=250n to=300n
.meas tran leak_ua param='1e6*i_leak'
.meas tran static_ua param='-1e6*i_rail - 1e6*i_leak'

.end
