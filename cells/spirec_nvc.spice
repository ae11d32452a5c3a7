* spirec_nvc: cross-coupled NMOS clamp of the lower input terminal to vss
.subckt spirec_nvc inp inn vss

* inp clamp
* 864 um (6 x 18 fingers of 8 um), 1.0 Ohm at ss_cold and 1.34 Ohm at ss_hot with 1.5 V gate
* drive, 1.5 Ohm budget
XMN1 inp inn vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=18 m=6 ad=20.16 as=22.56 pd=149.04 ps=165.64

* inn clamp
* same as MN1, the two halves must match
XMN2 inn inp vss vss sky130_fd_pr__nfet_01v8 w=144 l=0.15 nf=18 m=6 ad=20.16 as=22.56 pd=149.04 ps=165.64

.ends spirec_nvc
