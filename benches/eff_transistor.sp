eff_transistor: the efficiency bench with the control logic on transistors
.include $ROOT/benches/eff_setup.inc

* logic as the kit cells' transistors, as in the macro, with the time-step hints they need
Xlogic clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b active tsel_a
+ tsel_b cmp_out vout 0 spirec_ctrl
.include $ROOT/benches/step_hints.inc
.end
