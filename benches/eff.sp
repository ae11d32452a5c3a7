eff: whole macro, harvester source through 10 Ohm into a 1 uF store with a 1.6 kOhm load
* The condition is repeated in the post-processing command of signoff/spirec.toml.
.include $ROOT/benches/eff_setup.inc

* The logic runs at gate level in Icarus, inside this ngspice run (make eff-transistor runs
* the same bench with the logic on transistors).
.include $ROOT/benches/ctrl_gates.inc
Xlogic clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b active tsel_a
+ tsel_b cmp_out vout 0 spirec_ctrl_gates
.end
