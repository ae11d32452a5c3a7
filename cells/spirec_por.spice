* spirec_por: rail detector with hysteresis, MOS and MIM only
.subckt spirec_por vdd vss rail_ok

* Sense device
* hvt like the kit cells' PMOS, so the trip point tracks the logic's weakest pull-up; 4/1 for
* matching and to set the rising threshold
XMsense sense vss vdd vdd sky130_fd_pr__pfet_01v8_hvt w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* Weak pull-down
* 20 x 0.42/10 in series (0.42/200) keeps the current at 1.8 V under 0.3 uA; L = 20 is not used
* because that bin gives no operating point at 0 V at ss_cold
XMweak_1 sense vdd weak_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_2 weak_1 vdd weak_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_3 weak_2 vdd weak_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_4 weak_3 vdd weak_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_5 weak_4 vdd weak_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_6 weak_5 vdd weak_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_7 weak_6 vdd weak_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_8 weak_7 vdd weak_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_9 weak_8 vdd weak_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_10 weak_9 vdd weak_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_11 weak_10 vdd weak_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_12 weak_11 vdd weak_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_13 weak_12 vdd weak_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_14 weak_13 vdd weak_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_15 weak_14 vdd weak_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_16 weak_15 vdd weak_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_17 weak_16 vdd weak_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_18 weak_17 vdd weak_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_19 weak_18 vdd weak_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMweak_20 weak_19 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=10 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Hysteresis pull-down, on while trip_n is high
* minimum switch, its current is set by the stack below
XMswitch sense trip_n strong_1 vss sky130_fd_pr__nfet_01v8 w=0.42 l=1 ad=0.122 as=0.122 pd=1.42 ps=1.42
* 40 x 0.42/15 in series (0.42/600) adds about a third of the weak current
XMstrong_1 strong_1 vdd strong_2 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_2 strong_2 vdd strong_3 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_3 strong_3 vdd strong_4 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_4 strong_4 vdd strong_5 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_5 strong_5 vdd strong_6 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_6 strong_6 vdd strong_7 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_7 strong_7 vdd strong_8 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_8 strong_8 vdd strong_9 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_9 strong_9 vdd strong_10 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_10 strong_10 vdd strong_11 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_11 strong_11 vdd strong_12 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_12 strong_12 vdd strong_13 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_13 strong_13 vdd strong_14 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_14 strong_14 vdd strong_15 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_15 strong_15 vdd strong_16 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_16 strong_16 vdd strong_17 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_17 strong_17 vdd strong_18 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_18 strong_18 vdd strong_19 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_19 strong_19 vdd strong_20 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_20 strong_20 vdd strong_21 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_21 strong_21 vdd strong_22 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_22 strong_22 vdd strong_23 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_23 strong_23 vdd strong_24 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_24 strong_24 vdd strong_25 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_25 strong_25 vdd strong_26 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_26 strong_26 vdd strong_27 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_27 strong_27 vdd strong_28 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_28 strong_28 vdd strong_29 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_29 strong_29 vdd strong_30 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_30 strong_30 vdd strong_31 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_31 strong_31 vdd strong_32 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_32 strong_32 vdd strong_33 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_33 strong_33 vdd strong_34 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_34 strong_34 vdd strong_35 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_35 strong_35 vdd strong_36 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_36 strong_36 vdd strong_37 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_37 strong_37 vdd strong_38 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_38 strong_38 vdd strong_39 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_39 strong_39 vdd strong_40 vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42
XMstrong_40 strong_40 vdd vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Coupling guard
* The long stacks couple the rail into sense while their currents are still picoamperes.
* About 75 fF to vss holds sense under the first inverter's threshold on a fast rail.
XCsense sense vss sky130_fd_pr__cap_mim_m3_1 w=6 l=6

* Output buffer
* PMOS wide against the NMOS, so trip_n sits high while the rail is too low to switch cleanly
XMinv_p trip_n sense vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* minimum width, long enough to keep the crossover current small
XMinv_n trip_n sense vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* NMOS-heavy so rail_ok stays low at a very low rail; drives the ctrl input and the pin
XMout_p rail_ok trip_n vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
XMout_n rail_ok trip_n vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends spirec_por
