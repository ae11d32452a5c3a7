* spirec_core: the macro's analog blocks and their wiring, without the control logic
.subckt spirec_core inp inn vout vss ta0 ta1 ta2 ta3 ta4 tb0 tb1 tb2 tb3 tb4 pad_p pad_n
+ rail_ok active clk_a clk_b rst_a rst_b tsel_a tsel_b q_a q_b clk alive

* power stage
Xnvc inp inn vss spirec_nvc
Xada inp vout vss outp_a outn_a rst_a active q_a spirec_adiode
Xadb inn vout vss outp_b outn_b rst_b active q_b spirec_adiode

* comparators with their test muxes
Xmuxa inp vout pad_p pad_n tsel_a cp_a cn_a vout vss spirec_tmux
Xcmpa cp_a cn_a clk_a ta0 ta1 ta2 ta3 ta4 outp_a outn_a vout vss spirec_cmp
Xmuxb inn vout pad_p pad_n tsel_b cp_b cn_b vout vss spirec_tmux
Xcmpb cp_b cn_b clk_b tb0 tb1 tb2 tb3 tb4 outp_b outn_b vout vss spirec_cmp

* start-up detector
Xpor vout vss rail_ok spirec_por

* missing-clock monitor
Xclkmon clk vout vss alive spirec_clkmon

* estimated wire loads, to be replaced by extraction
* comparator clocks run from the logic to each comparator, about 150 um
Cw_clk_a clk_a vss 15f
Cw_clk_b clk_b vss 15f
* decisions, comparator to latch, about 40 um
Cw_outp_a outp_a vss 4f
Cw_outn_a outn_a vss 4f
Cw_outp_b outp_b vss 4f
Cw_outn_b outn_b vss 4f
* mux outputs into the comparator inputs, about 30 um
Cw_cp_a cp_a vss 3f
Cw_cn_a cn_a vss 3f
Cw_cp_b cp_b vss 3f
Cw_cn_b cn_b vss 3f
* long control nets, logic to both switch drivers and muxes, about 200 um
Cw_active active vss 20f
Cw_rst_a rst_a vss 10f
Cw_rst_b rst_b vss 10f
Cw_tsel_a tsel_a vss 10f
Cw_tsel_b tsel_b vss 10f
Cw_q_a q_a vss 10f
Cw_q_b q_b vss 10f
Cw_rail_ok rail_ok vss 10f
* monitor beside the logic, about 100 um
Cw_alive alive vss 10f
.ends spirec_core
