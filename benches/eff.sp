eff: whole macro, harvester source through 10 Ohm into a 1 uF store with a 1.6 kOhm load
* The condition is repeated in the post-processing command of signoff/spirec.toml.
.param fin=20k cstore=1u rload=1.6k
.include $ROOT/cells/spirec.spice

* floating harvester source, kept off a singular DC path by two 1 GOhm leaks
Vsrc sp inn sin(0 {vdd} {fin})
Rsrc sp rp 10
Vmeas rp inp 0
Rleak_p inp 0 1G
Rleak_n inn 0 1G

* store and load, pre-charged
Cstore vout 0 {cstore}
Rload vout 0 {rload}
.ic v(vout)=1.58

* MCU pins, clock delayed by the phase under test; reset held for the first clock cycles
.param clk_delay={clk_phase*500e-9}
Vrst_n rst_n_src 0 pwl(0 0 2u 0 2.002u 1.8)
.include $ROOT/benches/macro_pins.inc
.save v(sp) v(inp) v(inn) i(vmeas) v(vout) v(xdut.xada.gate) v(xdut.xadb.gate)
.tran 20n 150u

.control
set wr_singlescale
set wr_vecnames
option numdgt=12
run
let vsrc = v(sp) - v(inn)
let iin = i(vmeas)
let gate_a = v(xdut.xada.gate)
let gate_b = v(xdut.xadb.gate)
wrdata eff.dat vsrc v(inp) v(inn) iin v(vout) gate_a gate_b
.endc
.end
