* spirec_tmux: break-before-make transmission-gate mux onto one comparator
.subckt spirec_tmux inx vref padp padn tsel cp cn vdd vss

* Select inverter
* minimum
XMN_tselb tselb tsel vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_tselb tselb tsel vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.244 as=0.244 pd=2.26 ps=2.26

* A path turns off with its NMOS gate first and its PMOS gate last. The other path waits
* until that PMOS gate is nearly high and three more inverters have switched. That wait is
* the whole break-before-make margin, so the feedback must stay on the PMOS gate node.

* Normal path enable, norm = NOR(tsel, test_fb)
* two-high stack, drives the 3 um inverter below
XMP_norm1 norm_a tsel vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* as norm1
XMP_norm2 norm test_fb norm_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-downs
XMN_norm1 norm tsel vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
* as MN_norm1
XMN_norm2 norm test_fb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* Normal path gate buffer
* taper of 4 onto the NMOS gate driver
XMN_normx norm_x norm vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS
XMP_normx norm_x norm vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Normal path NMOS gates
* drives 2 x 24 um of switch gate and the 36 um PMOS gate driver
XMN_normn norm_n norm_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the NMOS
XMP_normn norm_n norm_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Normal path PMOS gates
* drives 2 x 80 um of long PMOS gate, about 1.6 pF, in under 1 ns
XMN_normb norm_b norm_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
* twice the NMOS, this edge turns the path off
XMP_normb norm_b norm_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16

* Normal path feedback
* trips high, so the test path waits until this PMOS gate is nearly at vdd
XMN_normf1 norm_f1 norm_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four times the NMOS for the high trip point
XMP_normf1 norm_f1 norm_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* long for delay
XMN_normf2 norm_f2 norm_f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_normf2 norm_f2 norm_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long for delay
XMN_normf3 norm_fb norm_f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_normf3 norm_fb norm_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Test path enable, test = NOR(tselb, norm_fb)
* two-high stack, drives the 3 um inverter below
XMP_test1 test_a tselb vdd vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* as test1
XMP_test2 test norm_fb test_a vdd sky130_fd_pr__pfet_01v8 w=3 l=0.15 ad=0.87 as=0.87 pd=6.58 ps=6.58
* parallel pull-downs
XMN_test1 test tselb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08
* as MN_test1
XMN_test2 test norm_fb vss vss sky130_fd_pr__nfet_01v8 w=0.75 l=0.15 ad=0.217 as=0.217 pd=2.08 ps=2.08

* Test path gate buffer
* taper of 4 onto the NMOS gate driver
XMN_testx test_x test vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
* twice the NMOS
XMP_testx test_x test vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Test path NMOS gates
* drives 2 x 24 um of switch gate and the 36 um PMOS gate driver
XMN_testn test_n test_x vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
* twice the NMOS
XMP_testn test_n test_x vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* Test path PMOS gates
* drives 2 x 80 um of long PMOS gate, about 1.6 pF, in under 1 ns
XMN_testb test_b test_n vss vss sky130_fd_pr__nfet_01v8 w=12 l=0.15 nf=2 ad=1.68 as=3.48 pd=12.56 ps=25.16
* twice the NMOS, this edge turns the path off
XMP_testb test_b test_n vdd vdd sky130_fd_pr__pfet_01v8 w=24 l=0.15 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16

* Test path feedback
* trips high, so the normal path waits until this PMOS gate is nearly at vdd
XMN_testf1 test_f1 test_b vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.122 as=0.122 pd=1.42 ps=1.42
* four times the NMOS for the high trip point
XMP_testf1 test_f1 test_b vdd vdd sky130_fd_pr__pfet_01v8 w=1.68 l=0.15 ad=0.487 as=0.487 pd=3.94 ps=3.94
* long for delay
XMN_testf2 test_f2 test_f1 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_testf2 test_f2 test_f1 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26
* long for delay
XMN_testf3 test_fb test_f2 vss vss sky130_fd_pr__nfet_01v8 w=0.42 l=0.5 ad=0.122 as=0.122 pd=1.42 ps=1.42
* twice the NMOS
XMP_testf3 test_fb test_f2 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.5 ad=0.244 as=0.244 pd=2.26 ps=2.26

* Transmission gates
* Low-Vt devices, because at vdd = 1.5 V and ss_cold a standard-Vt pair leaves a dead band
* near 0.9 V. Both are long against off leakage, which the PMOS sets at ff_hot.
* low end of the range, L = 0.3 cuts its leakage tenfold
XMN_inx cp norm_n inx vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16
* alone near 0.9 V at ss_cold, about 1.4 kOhm there
XMP_inx cp norm_b inx vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.84
* as MN_inx
XMN_vref cn norm_n vref vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16
* as MP_inx
XMP_vref cn norm_b vref vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.84
* as MN_inx
XMN_padp cp test_n padp vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16
* as MP_inx
XMP_padp cp test_b padp vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.84
* as MN_inx
XMN_padn cn test_n padn vss sky130_fd_pr__nfet_01v8_lvt w=24 l=0.3 nf=2 ad=3.36 as=6.96 pd=24.56 ps=49.16
* as MP_inx
XMP_padn cn test_b padn vdd sky130_fd_pr__pfet_01v8_lvt w=80 l=1 nf=8 ad=11.2 as=14.2 pd=82.24 ps=102.84

* estimated wire load
Cw_cp cp vss 10f
* estimated wire load
Cw_cn cn vss 10f

.ends spirec_tmux
