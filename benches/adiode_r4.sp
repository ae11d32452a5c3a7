* spirec active diode, common rise of both comparator outputs from q = 1

* Rail and controls
Vvout vout 0 {vrail}
* reset for the first 10 ns, so the latch starts from q = 0
Vrst rst_src 0 pwl(0 {vrail} 10n {vrail} 12n 0)
Rrst rst_src rst 1k
Ven en_src 0 pwl(0 0 20n 0 22n {vrail})
Ren en_src drv_en 1k

* Stand-in comparator outputs
* A clean set at 50 ns puts q at 1. At 300, 500 and 700 ns both outputs rise together to
* 0.6, 0.75 and 0.9 V over 3 ns, sit there for 2 ns, then outp regenerates to the rail and
* outn falls back. Both return low 100 ns later for the precharge.
Vdp dp_src 0 pwl(0 0 50n 0 53n {vrail} 150n {vrail} 153n 0
+ 300n 0 303n 0.6 305n 0.6 307n {vrail} 400n {vrail} 403n 0
+ 500n 0 503n 0.75 505n 0.75 507n {vrail} 600n {vrail} 603n 0
+ 700n 0 703n 0.9 705n 0.9 707n {vrail} 800n {vrail} 803n 0)
Rdp dp_src dp 1k
Vdn dn_src 0 pwl(0 0 300n 0 303n 0.6 305n 0.6 307n 0
+ 500n 0 503n 0.75 505n 0.75 507n 0
+ 700n 0 703n 0.9 705n 0.9 707n 0)
Rdn dn_src dn 1k
* stand-in for the logic input on q
Cq q 0 5f

* Source terminal slightly above the rail
Vsrc src 0 {vrail+0.02}
Rsrc src inx 10

Xad inx vout 0 dp dn rst drv_en q spirec_adiode

.tran 0.02n 900n

.control
run
meas tran gate_on find v(xad.gate) at=290n
meas tran gate_max max v(xad.gate) from=290n to=900n
meas tran q_min_v min v(q) from=290n to=900n
let gate_rise = gate_max - gate_on

* q dips, counted as entries below vout/2 after 290 ns
let below = (v(q) lt v(vout)/2) * (time gt 290n)
let npts = length(below)
let edges = below[1,npts-1] - below[0,npts-2]
let dips = mean(edges gt 0.5) * (npts-1)
echo "q_dips = $&dips"
echo "gate_rise_max_v = $&gate_rise"
.endc
.end
