* spirec active diode turn-on and turn-off

* Rail and controls
Vvout vout 0 {vrail}
* reset for the first 10 ns, so the latch starts from q = 0
Vrst rst_src 0 pwl(0 {vrail} 10n {vrail} 12n 0)
Rrst rst_src rst 1k
Ven en_src 0 pwl(0 0 20n 0 22n {vrail})
Ren en_src drv_en 1k

* Comparator outputs, 3 ns edges
* outp decides at 50 ns and returns low at 250 ns (precharge), outn decides at 500 ns.
Vdp dp_src 0 pwl(0 0 50n 0 53n {vrail} 250n {vrail} 253n 0)
Rdp dp_src dp 1k
Vdn dn_src 0 pwl(0 0 500n 0 503n {vrail} 700n {vrail} 703n 0)
Rdn dn_src dn 1k
* stand-in for the logic input on q
Cq q 0 5f

* Source terminal slightly above the rail
Vsrc src 0 {vrail+0.02}
Rsrc src inx 10

Xad inx vout 0 dp dn rst drv_en q spirec_adiode

.tran 0.02n 800n
.meas tran t_on trig v(dp) val='vrail/2' rise=1 targ v(xad.gate) val=0.1 fall=1
.meas tran t_off trig v(dn) val='vrail/2' rise=1 targ v(xad.gate) val='vrail-0.1' rise=1
.meas tran turnon_ns param='t_on*1e9'
.meas tran turnoff_ns param='t_off*1e9'
.end
