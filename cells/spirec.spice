* spirec: full-wave active rectifier macro, analog core and control logic
.subckt spirec inp inn vout vss clk rst_n ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 test_en test_sel
+ pad_p pad_n cmp_out rail_ok active

Xcore inp inn vout vss ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 pad_p pad_n
+ rail_ok active clk_a clk_b rst_a rst_b tsel_a tsel_b q_a q_b clk alive spirec_core
Xctrl clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a rst_b active tsel_a
+ tsel_b cmp_out vout vss spirec_ctrl

.ends spirec
