* trim testbench: the test path of both comparators (test mux on the pads, comparator with its
* trim bank, SR latch of the active diode), pads at the trim common mode, rail at {vrail}
Vrail vdd 0 {vrail}

* comparator clocks: rising edges at 50 ns + n * 500 ns
* Each is gated by its enable (1 or 0), which the tester changes only while the clock is low,
* as the macro's clock gates do. Both run unless the tester stops one. Each reaches its
* comparator through a kit clkbuf_4 on the rail and the 15 fF wire, as in the macro.
Vclk clk_src 0 pulse(0 {vrail} 50n 1n 1n 249n 500n)
Ven_a en_a 0 dc 1
Ven_b en_b 0 dc 1
Bclk_a clk_a_gated 0 v = v(clk_src) * v(en_a)
Bclk_b clk_b_gated 0 v = v(clk_src) * v(en_b)
Xclk_driver_a clk_a_gated 0 0 vdd vdd clk_a sky130_fd_sc_hd__clkbuf_4
Xclk_driver_b clk_b_gated 0 0 vdd vdd clk_b sky130_fd_sc_hd__clkbuf_4
Cw_clk_a clk_a 0 15f
Cw_clk_b clk_b 0 15f

* test mode: both muxes on the pads, latches cleared for the first cycle, switches held off
Vtsel tsel_src 0 dc {vrail}
Rtsel_a tsel_src tsel_a 1k
Rtsel_b tsel_src tsel_b 1k
Vrst rst_src 0 pwl(0 {vrail} 400n {vrail} 402n 0)
Rrst_a rst_src rst_a 1k
Rrst_b rst_src rst_b 1k

* idle harvester terminals
Rinp inp 0 10
Rinn inn 0 10

* tester pads through their output resistance, set to the trim common mode before the run
Vpad_p pad_p_src 0 dc 0
Rpad_p pad_p_src pad_p 1k
Vpad_n pad_n_src 0 dc 0
Rpad_n pad_n_src pad_n 1k

* trim pins, driven by the tester
Vta0 ta0 0 dc 0
Vta1 ta1 0 dc 0
Vta2 ta2 0 dc 0
Vta3 ta3 0 dc 0
Vta4 ta4 0 dc {vrail}
Vtb0 tb0 0 dc 0
Vtb1 tb1 0 dc 0
Vtb2 tb2 0 dc 0
Vtb3 tb3 0 dc 0
Vtb4 tb4 0 dc {vrail}

* comparator A path
Xmuxa inp vdd pad_p pad_n tsel_a cp_a cn_a vdd 0 spirec_tmux
Xcmpa cp_a cn_a clk_a ta0 ta1 ta2 ta3 ta4 outp_a outn_a vdd 0 spirec_cmp
Xada inp vdd 0 outp_a outn_a rst_a 0 q_a spirec_adiode

* comparator B path
Xmuxb inn vdd pad_p pad_n tsel_b cp_b cn_b vdd 0 spirec_tmux
Xcmpb cp_b cn_b clk_b tb0 tb1 tb2 tb3 tb4 outp_b outn_b vdd 0 spirec_cmp
Xadb inn vdd 0 outp_b outn_b rst_b 0 q_b spirec_adiode

* wire loads as in the macro
Cw_outp_a outp_a 0 4f
Cw_outn_a outn_a 0 4f
Cw_outp_b outp_b 0 4f
Cw_outn_b outn_b 0 4f
Cw_q_a q_a 0 10f
Cw_q_b q_b 0 10f

.save v(q_a) v(q_b)
* A decision about a trip point needs tight tolerances: with the defaults and a 0.5 ns step
* the trip point moved by 20 mV, with reltol = 1e-4 it matches a 0.1 ns step.
.options reltol=1e-4
* Between the clock edges the step is held to 100 ns, because tstep's default limit of 20 ns
* there added a tenth of the time points.
.tran 20n 400u 0 100n
