* spirec_ctrl_gates: the control logic at gate level in Icarus, inside the ngspice run
* Every input and output passes a kit cell on transistors, supplied from the rail, so that no
* bridge drives or loads an analog block. The synthesised netlist is compiled by make into
* build/ctrl/spirec_ctrl_cosim.vvp.
.subckt spirec_ctrl_gates clk rst_n rail_ok alive test_en test_sel q_a q_b clk_a clk_b rst_a
+ rst_b drv_en tsel_a tsel_b cmp_out vdd vss

* input cells
Xin_clk clk vss vss vdd vdd clk_in sky130_fd_sc_hd__buf_1
Xin_rst_n rst_n vss vss vdd vdd rst_n_in sky130_fd_sc_hd__buf_1
Xin_rail_ok rail_ok vss vss vdd vdd rail_ok_in sky130_fd_sc_hd__buf_1
Xin_alive alive vss vss vdd vdd alive_in sky130_fd_sc_hd__buf_1
Xin_test_en test_en vss vss vdd vdd test_en_in sky130_fd_sc_hd__buf_1
Xin_test_sel test_sel vss vss vdd vdd test_sel_in sky130_fd_sc_hd__buf_1
Xin_q_a q_a vss vss vdd vdd q_a_in sky130_fd_sc_hd__buf_1
Xin_q_b q_b vss vss vdd vdd q_b_in sky130_fd_sc_hd__buf_1

* Threshold bridges at a fixed 0.8 V, which suits a rail of 1.5 to 1.9 V. The input cells
* switch rail to rail in well under a nanosecond, so the exact level does not matter.
Ainputs [clk_in rst_n_in rail_ok_in alive_in test_en_in test_sel_in q_a_in q_b_in]
+ [clk_d rst_n_d rail_ok_d alive_d test_en_d test_sel_d q_a_d q_b_d] to_logic
.model to_logic adc_bridge in_low=0.79 in_high=0.81 rise_delay=1p fall_delay=1p

Alogic [clk_d rst_n_d rail_ok_d alive_d test_en_d test_sel_d q_a_d q_b_d]
+ [clk_a_d clk_b_d rst_a_d rst_b_d drv_en_d tsel_a_d tsel_b_d cmp_out_d] ctrl_model
.model ctrl_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/ctrl/spirec_ctrl_cosim.vvp"]

* Output bridges give 0 or 1 V, scaled to the rail here so that each output cell sees full
* logic levels at any rail.
Aoutputs [clk_a_d clk_b_d rst_a_d rst_b_d drv_en_d tsel_a_d tsel_b_d cmp_out_d]
+ [clk_a_u clk_b_u rst_a_u rst_b_u drv_en_u tsel_a_u tsel_b_u cmp_out_u] from_logic
.model from_logic dac_bridge out_low=0 out_high=1 t_rise=100p t_fall=100p
Bclk_a clk_a_l vss v = v(clk_a_u) * v(vdd, vss)
Bclk_b clk_b_l vss v = v(clk_b_u) * v(vdd, vss)
Brst_a rst_a_l vss v = v(rst_a_u) * v(vdd, vss)
Brst_b rst_b_l vss v = v(rst_b_u) * v(vdd, vss)
Bdrv_en drv_en_l vss v = v(drv_en_u) * v(vdd, vss)
Btsel_a tsel_a_l vss v = v(tsel_a_u) * v(vdd, vss)
Btsel_b tsel_b_l vss v = v(tsel_b_u) * v(vdd, vss)
Bcmp_out cmp_out_l vss v = v(cmp_out_u) * v(vdd, vss)

* output cells, of the netlist's drive: clkbuf_4 on the comparator clocks as in the RTL,
* buf_4 on the pin, buf_1 where the netlist drives with a size-1 cell
Xout_clk_a clk_a_l vss vss vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4
Xout_clk_b clk_b_l vss vss vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4
Xout_rst_a rst_a_l vss vss vdd vdd rst_a sky130_fd_sc_hd__buf_1
Xout_rst_b rst_b_l vss vss vdd vdd rst_b sky130_fd_sc_hd__buf_1
Xout_drv_en drv_en_l vss vss vdd vdd drv_en sky130_fd_sc_hd__buf_1
Xout_tsel_a tsel_a_l vss vss vdd vdd tsel_a sky130_fd_sc_hd__buf_1
Xout_tsel_b tsel_b_l vss vss vdd vdd tsel_b sky130_fd_sc_hd__buf_1
Xout_cmp_out cmp_out_l vss vss vdd vdd cmp_out sky130_fd_sc_hd__buf_4

.ends spirec_ctrl_gates
