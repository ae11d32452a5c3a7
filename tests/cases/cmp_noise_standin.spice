* Stand-in comparator for tests/test_cmp_noise.py: ideal integrating preamp and latch
* Each preamp node carries 0.4 pF and is discharged, while clk is above half the rail, by
* 0.4 mA plus 0.4 mS times its input's offset from the common mode. An output rises through
* 10 kOhm once its preamp node is 0.5 V under the rail. The evaluation window is then
* 0.5 ns and the gain 0.5, and the latch pair's capacitance is 5 fF with the bench's load.
.subckt spirec_cmp inp inn clk c0 c1 c2 c3 c4 outp outn vdd vss
.param current = 0.4m transconductance = 0.4m node = 0.4p drop = 0.5 common = {min(1.6, vrail)}
Ca fa vss {node}
Cb fb vss {node}
Bsink_a fa vss i = (current + transconductance*(v(inp) - common))*0.5*(1 + tanh((v(clk) - vrail/2)/2m))*min(1, max(0, v(fa)/50m))
Bsink_b fb vss i = (current + transconductance*(v(inn) - common))*0.5*(1 + tanh((v(clk) - vrail/2)/2m))*min(1, max(0, v(fb)/50m))
Bcharge_a vdd fa i = (v(vdd) - v(fa))/1k*0.5*(1 - tanh((v(clk) - vrail/2)/2m))
Bcharge_b vdd fb i = (v(vdd) - v(fb))/1k*0.5*(1 - tanh((v(clk) - vrail/2)/2m))
Bout_p vss outp i = vrail/10k*0.5*(1 + tanh((v(vdd) - drop - v(fa))/1m))
Bout_n vss outn i = vrail/10k*0.5*(1 + tanh((v(vdd) - drop - v(fb))/1m))
Rout_p outp vss 10k
Rout_n outn vss 10k
Cout_p outp vss 5f
Cout_n outn vss 5f
.ends spirec_cmp
