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

* The rectifier model's run sets model_run = 1: reltol=1e-4 with a 20 ns step, about 20 times
* faster, within 0.005 ns. A .if here would upset the kit's parameters, so the step is set in
* the control block.
.param model_run=0
.csparam model_run = {model_run}
.csparam half = {vrail/2}
.csparam gate_off = {vrail-0.1}

.control
let tran_step = 0.02e-9
if model_run > 0
  option reltol=1e-4
  let tran_step = 20e-9
end
tran $&tran_step 800n
meas tran t_on trig v(dp) val=$&half rise=1 targ v(xad.gate) val=0.1 fall=1
meas tran t_off trig v(dn) val=$&half rise=1 targ v(xad.gate) val=$&gate_off rise=1
let turnon_ns = 1e9*t_on
let turnoff_ns = 1e9*t_off
echo "turnon_ns = $&turnon_ns"
echo "turnoff_ns = $&turnoff_ns"
.endc
.end
