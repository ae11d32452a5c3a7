* spirec_adiode: PMOS active diode with its SR latch and gate driver, supplied from vout
.subckt spirec_adiode inx vout vss dp dn rst drv_en q

* Input inverters
* The write gates below see each comparator output both directly and through one of these
* inverters. They trip low (about 0.35 vout) and the gates trip high (about 0.75 vout), so
* while dp and dn rise together the gate for either side is already blocked.
* strong pull-down for a low trip point
XMN_dnb dnb dn vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* weak long pull-up for a low trip point
XMP_dnb dnb dn vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* as dnb
XMN_dpb dpb dp vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as dnb
XMP_dpb dpb dp vout vout sky130_fd_pr__pfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reset inverter
* minimum, drives three gates
XMN_rstb rstb rst vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS for a mid trip point
XMP_rstb rstb rst vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Set gate, set_n = NAND(dp, dnb, rstb)
* wide pull-ups against a weak three-high stack put the dp trip point near 0.75 vout
XMP_set1 set_n dp vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as set1
XMP_set2 set_n dnb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as set1
XMP_set3 set_n rstb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long dp device for a high trip point
XMN_set1 set_n dp set_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum
XMN_set2 set_a dnb set_b vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum
XMN_set3 set_b rstb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Reset gate, reset_n = NAND(dn, dpb)
* wide pull-ups, as in the set gate
XMP_res1 reset_n dn vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* as res1
XMP_res2 reset_n dpb vout vout sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* long dn device for a high trip point
XMN_res1 reset_n dn res_a vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.3 ad=0.122 as=0.122 pd=1.42 ps=1.42
* minimum
XMN_res2 res_a dpb vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42

* Latch, q = NAND(set_n, qb)
* plain NAND latch, the write side never fights the hold side
XMP_q1 q set_n vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as q1
XMP_q2 q qb vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* two-high stack, twice the minimum
XMN_q1 q set_n q_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as MN_q1
XMN_q2 q_a qb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Latch, qb = NAND(reset_n, q, rstb)
* qb feeds the driver, same size as the q side
XMP_qb1 qb reset_n vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as qb1
XMP_qb2 qb q vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as qb1
XMP_qb3 qb rstb vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* three-high stack
XMN_qb1 qb reset_n qb_a vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as MN_qb1
XMN_qb2 qb_a q qb_b vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26
* as MN_qb1
XMN_qb3 qb_b rstb vss vss sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Driver enable inverter
* minimum
XMN_enb enb drv_en vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_enb enb drv_en vout vout sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Driver stage 1, drive = NOR(qb, enb)
* two-high stack, sized to drive stage 2 (9 um)
XMP_nor1 drive_a qb vout vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* as nor1
XMP_nor2 drive enb drive_a vout sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-downs
XMN_nor1 drive qb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
* as MN_nor1
XMN_nor2 drive enb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* Driver stage 2
* taper of 4 onto stage 3
XMN_drv2 drive_b drive vss vss sky130_fd_pr__nfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* twice the NMOS
XMP_drv2 drive_b drive vout vout sky130_fd_pr__pfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* Driver stage 3
* taper of 4 onto stage 4
XMN_drv3 drive_c drive_b vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
* twice the NMOS
XMP_drv3 drive_c drive_b vout vout sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=4 ad=3.36 as=5.16 pd=25.12 ps=37.72

* Driver stage 4, onto the switch gate
* pulls the gate to vss in about 1 ns, turn-on is not critical
XMN_drv4 gate drive_c vss vss sky130_fd_pr__nfet_01v8 w=48 l=0.15 nf=6 ad=6.72 as=9.12 pd=49.68 ps=66.28
* turn-off edge, about 50 Ohm at ss_cold into roughly 2 pF of switch gate
XMP_drv4 gate drive_c vout vout sky130_fd_pr__pfet_01v8 w=96 l=0.15 nf=12 ad=13.44 as=15.84 pd=99.36 ps=115.96

* Switch
* 960 um (6 x 20 fingers of 8 um), 3.4 Ohm at tt and 5.0 Ohm at ss_cold
XMP inx gate vout vout sky130_fd_pr__pfet_01v8 w=160 l=0.15 nf=20 m=6 ad=22.4 as=24.8 pd=165.6 ps=182.2

* estimated wire load
Cw_gate gate vss 50f

.ends spirec_adiode
