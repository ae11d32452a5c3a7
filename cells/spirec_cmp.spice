* Clocked comparator of the active diode, NMOS-input double tail with trimmed preamp load
.subckt spirec_cmp inp inn clk c0 c1 c2 c3 c4 outp outn vdd vss

* preamp precharge
* Short to keep the clock load down, and 2 um wide because the preamp nodes also charge the
* input pair's sources through the equaliser. At 1 um they left the latch outputs unreset on
* a 0.91 V rail at ss_cold.
XMPpa fa clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMPpb fb clk vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* input pair
* 4 um^2 each keeps the pair's share of the offset near 2 mV
XMNia fa inp sa vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMNib fb inn sb vss sky130_fd_pr__nfet_01v8 w=4 l=1 ad=1.16 as=1.16 pd=8.58 ps=8.58

* precharge equaliser between the input pair's sources
* While the feet are off, sa and sb charge through the input pair and keep the highest level
* their gates have reached. Tied together they start each evaluation equal, so a large input
* before the new one leaves no skew. Low-Vt, so that it still conducts at ss_cold, where both
* nodes sit about 0.85 V above ground.
XMPeq sa clk sb vdd sky130_fd_pr__pfet_01v8_lvt w=0.42 l=0.35 ad=0.1554 as=0.1554 pd=1.58 ps=1.58

* clocked feet, one per branch
* wide and short so the drop across them adds little to the trim step per code
XMNca sa clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58
XMNcb sb clk vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.15 ad=2.9 as=2.9 pd=20.58 ps=20.58

* latch supply switches, gated by the falling preamp nodes
* 2.3 um^2 for matching, because the preamp gain into the latch is only about 1
* Low-Vt, so that they open while the preamp nodes are still apart at a low rail. With
* standard devices the comparator gave no decision at 0.93 V at ss_cold.
XMPsa tp fa vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMPsb tn fb vdd vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78

* latch output resets, low while the preamp nodes are high
* 0.75 um^2 for matching
XMNra outp fa vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNrb outn fb vss vss sky130_fd_pr__nfet_01v8 w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* cross-coupled latch, no tail
* PMOS 2.3 um^2 and NMOS 0.75 um^2 for matching
* Low-Vt devices are used here because at a 1.5 V rail, ss and -20 C the two standard
* thresholds add up to about the rail, and regeneration at 1 mV took over 20 ns.
XMPlp outp outn tp vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMPln outn outp tn vdd sky130_fd_pr__pfet_01v8_lvt w=4.6 l=0.5 ad=1.334 as=1.334 pd=9.78 ps=9.78
XMNlp outp outn vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58
XMNln outn outp vss vss sky130_fd_pr__nfet_01v8_lvt w=1.5 l=0.5 ad=0.435 as=0.435 pd=3.58 ps=3.58

* trim bank and fixed load
Xtrim fa fb c0 c1 c2 c3 c4 vdd vss spirec_trim

.ends spirec_cmp
