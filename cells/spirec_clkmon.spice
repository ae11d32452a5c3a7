* spirec_clkmon: missing-clock monitor, MOS and MIM only
.subckt spirec_clkmon clk vdd vss alive

* Reference core
* A beta multiplier: ref_1 and the eight ref_2 devices run in weak inversion, so the
* resistor carries n*UT*ln(8), about 50 to 90 mV over the corners. The resistor is a long
* low-Vt NMOS with its gate on the rail, so the current rises as (V_rail - V_t) and
* follows the timing swing, which also grows with the rail.
* 4/8 units, long for matching and a small drain-voltage effect
XMref_1 bias_n bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* eight units as ref_1, written out so each draws its own mismatch
XMref_2a bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2b bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2c bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2d bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2e bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2f bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2g bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_2h bias_p bias_n degen vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* PMOS mirror, low-Vt for headroom at 0.74 V. Two 4/16 devices a side, because the
* mirror's mismatch sets most of the current's spread (4.3 % with one 4/16 at ss_cold,
* 8.7 % with one 4/4).
XMref_3a bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_3b bias_p bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
* as ref_3
XMref_4a bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMref_4b bias_n bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4 l=16 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Resistor
* 32 x 0.42/10 low-Vt in series, 2.7 MOhm at 1.8 V and 27 C, for 27 nA. It is a stack
* because the kit's models stop at L = 20 um.
XMres_1 degen vdd res_1 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_2 res_1 vdd res_2 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_3 res_2 vdd res_3 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_4 res_3 vdd res_4 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_5 res_4 vdd res_5 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_6 res_5 vdd res_6 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_7 res_6 vdd res_7 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_8 res_7 vdd res_8 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_9 res_8 vdd res_9 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_10 res_9 vdd res_10 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_11 res_10 vdd res_11 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_12 res_11 vdd res_12 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_13 res_12 vdd res_13 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_14 res_13 vdd res_14 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_15 res_14 vdd res_15 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_16 res_15 vdd res_16 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_17 res_16 vdd res_17 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_18 res_17 vdd res_18 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_19 res_18 vdd res_19 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_20 res_19 vdd res_20 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_21 res_20 vdd res_21 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_22 res_21 vdd res_22 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_23 res_22 vdd res_23 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_24 res_23 vdd res_24 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_25 res_24 vdd res_25 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_26 res_25 vdd res_26 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_27 res_26 vdd res_27 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_28 res_27 vdd res_28 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_29 res_28 vdd res_29 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_30 res_29 vdd res_30 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_31 res_30 vdd res_31 vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMres_32 res_31 vdd vss vss sky130_fd_pr__nfet_01v8_lvt w=0.42 l=10 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Start-up
* start sits near the rail while the reference carries no current: the MIM couples it up
* with the rail, and the pump adds charge on every clock period. start_kick then pulls
* bias_p down until start_sense, a copy of the reference, pulls start low. alive is held
* low while start is high.
XCstart start vdd sky130_fd_pr__cap_mim_m3_1 w=3 l=3
* minimum switches, the pump's own junctions are its capacitor (under 1 fF)
XMpump_fill pump clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as pump_fill
XMpump_dump start clk_n pump vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* one reference unit, it sinks the pump's few nA many times over
XMstart_sense start bias_n vss vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* weak, so the kick ends soon after start falls
XMstart_kick bias_p start vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* strong NMOS, long PMOS: ready rises only once start is well below half the rail
XMready_n ready start vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as ready_n
XMready_p ready start vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=1 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Clock inverter
* minimum, drives four gates
XMclk_n_n clk_n clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS for a mid trip point
XMclk_n_p clk_n clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

* Timing node high: discharged while clk is high, reset to the rail otherwise
* minimum switch, it resets the node within a few ns
XMreset_high node_high clk vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two reference units, twice the reference current
XMsink_higha node_high bias_n tail_high vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_highb node_high bias_n tail_high vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum switch below the sinks, so the node sees no charge from it when it closes
XMswitch_high tail_high clk vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Timing capacitor, a gate on the node. With the detector's gates it makes about 24 fF,
* and its oxide tracks the resistor's, so the trip time does not follow Cox.
XMcap_high vss node_high vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Detector: an NMOS Schmitt trigger with a copy of the reference as its pull-up
* 2 um long, for 3.7 mV of threshold mismatch against 10 mV at 0.5 um
XMsense_high trip_high node_high mid_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as sense_high
XMfoot_high mid_high node_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, raises mid once trip rises
XMfeedback_high vdd trip_high mid_high vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about the reference current, narrow so that trip rises fast
XMload_high trip_high bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum
XMok_high_n ok_high trip_high vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as ok_high_n
XMok_high_p ok_high trip_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Timing node low: discharged while clk is low, reset to the rail otherwise
* minimum switch, it resets the node within a few ns
XMreset_low node_low clk_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* two reference units, twice the reference current
XMsink_lowa node_low bias_n tail_low vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMsink_lowb node_low bias_n tail_low vss sky130_fd_pr__nfet_01v8 w=4 l=8 ad=1.16 as=1.16 pd=8.58 ps=8.58
* minimum switch below the sinks, so the node sees no charge from it when it closes
XMswitch_low tail_low clk_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* Timing capacitor, a gate on the node. With the detector's gates it makes about 24 fF,
* and its oxide tracks the resistor's, so the trip time does not follow Cox.
XMcap_low vss node_low vss vss sky130_fd_pr__nfet_01v8 w=0.8 l=1 ad=0.232 as=0.232 pd=2.18 ps=2.18
* Detector: an NMOS Schmitt trigger with a copy of the reference as its pull-up
* 2 um long, for 3.7 mV of threshold mismatch against 10 mV at 0.5 um
XMsense_low trip_low node_low mid_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as sense_low
XMfoot_low mid_low node_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=2 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* minimum, raises mid once trip rises
XMfeedback_low vdd trip_low mid_low vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* about the reference current, narrow so that trip rises fast
XMload_low trip_low bias_p vdd vdd sky130_fd_pr__pfet_01v8_lvt w=1 l=4 ad=0.29 as=0.29 pd=2.58 ps=2.58
* minimum
XMok_low_n ok_low trip_low vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* as ok_low_n
XMok_low_p ok_low trip_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42

* Output, alive = ok_high & ok_low & ready
* minimum NAND3
XMnand_p1 alive_n ok_high vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnand_p2 alive_n ok_low vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnand_p3 alive_n ready vdd vdd sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnand_n1 alive_n ok_high nand_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnand_n2 nand_1 ok_low nand_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
XMnand_n3 nand_2 ready vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* drives 10 fF of wire and the logic's input cell
XMout_n alive alive_n vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42
* twice the NMOS
XMout_p alive alive_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26

.ends spirec_clkmon
