# Design notes

Each failure we met while building the first transistor-level cut, with its cause and the fix.
All of it was seen on the schematic with estimated wire loads, in the bench that each entry
names. Figures of earlier designs are from runs on earlier versions of the cells, which are
not kept.

## Whole macro

**Switch pulses of 5 and 25 instead of 4 (eff, tt).** The switches opened
in the middle of a conduction window with 45 mV across the comparator, and `rst_a` went high on
falling clock edges although `rail_ok` and `rst_n` never moved. The kit flops were taking data
on the falling edge. The kit's cell netlists carry no junction areas, so the internal nodes are
nearly free of capacitance, and with the default time step ngspice lets the master and slave
pass gates of a flop overlap at the edge. The result moved with the step in no orderly way
(drv_en at 3.26, 3.52, 4.02, 8.52 us or never, against 4.0 us at a 0.2 ns step). Fix: every
bench that runs the control logic carries a time-step hint, a source connected to nothing that
puts breakpoints 1.0 to 1.75 ns after each clock edge. With it the control bench gave the
0.2 ns answer at tt, ss_cold and ff_hot (ctrl_spice). The hints alone do not make the
efficiency bench right, which also needs `trtol=1` for the comparators' decisions (see the
CPU budget entry below).

**Decisions near the trip point need tight tolerances (decide, tt).** With the default tolerances and a
0.5 ns maximum step the decision bench put the trip point of the nominal comparator at +48 or
-22 mV, depending on the start. Breakpoints in the first 10 ns after the clock edge alone left
4 mV. A 0.1 ns step gave -0.02 mV, and so did `reltol=1e-4` with a 20 ns step, at a fifteenth of
the CPU time. Fix: the trim and decision benches set `reltol=1e-4`.

**The first decision after a code change is wrong (trim, tt).** A trim unit that is switched off keeps its
bottom plate at ground. In the next evaluation the falling preamp node pulls that plate below
ground, the switch junction clamps it, and the unit loads the node for that one decision. After
the next precharge the plate sits near the rail less a junction drop and the unit is out.
Fix: the trim procedure discards one read after every code change.

**The CI run went over its CPU budget (trim, tt).** On the low-Vt comparator the whole `.ci/run`
took 164 CPU-minutes on a clean clone (162.8 user), over the 160 allowed, with the trim bench
at about 1.7 CPU-minutes a sample the largest share. The trip points away from mid-code are now
bisected in a 15 mV bracket about the place that the nominal LSB predicts, in 8 steps to the
same 59 uV, and fall back to the full +-120 mV bracket when the trip lies outside it (a bank
far from nominal, or the reversed bus of the planted fault). Two samples at tt took 160 and 171
cycles against 192 and 207, and 1.47 CPU-minutes a sample. The same samples showed that a trip
point depends on the pad steps before it: comparator B's trip at its found code read 0.029 mV
after the full bracket and -0.56 and -0.43 mV after the near one, and A's 1.260 and 1.384 mV.
The steps either side of B's code are 2.70 and 2.85 mV with the near bracket and 2.11 and
3.46 mV with the full one. We did not find the cause (pending list).

**The efficiency bench was about six times over its CPU budget.** One run took about 17
CPU-minutes against the 3 planned, because the whole macro has some 1,150 transistors (two
thirds of them in the logic's kit cells) and each clock edge cost about 90 time points at
`trtol=1`. The default `trtol` is no way out. With the time-step hints kept a run took about
10 CPU-minutes, but the switches chattered (24 to 31 pulses at tt and ss_cold) and the reverse
charge rose to 4.2 to 8.5%, so the comparators were deciding wrongly near the zero crossing.
Fix: in `eff` the logic runs at gate level in Icarus inside the ngspice run (`d_cosim`, the
synthesised netlist with the kit's cell models), with a kit cell on transistors on each side of
every bridge (`benches/ctrl_gates.inc`). The hints go from `eff` and `trtol=1` stays. One run
now takes about 4 CPU-minutes (222 s at tt, 229 s at ss_cold and 246 s at ff_hot, phase 0, with
other runs sharing the machine). The same bench with the logic on transistors
(`make eff-transistor`) gives the same pulse count and figures within 0.05 percentage points at
all three corners (see the README).

**A tight-step window around the decisions cost more than it saved (eff, tt).** We tried the
default `trtol` with breakpoints every 0.25 ns over the first 16 ns after each clock edge, a
window that covers the clock path (about 3 ns to `clk_a`) and a sub-millivolt decision at
ss_cold (3.4 ns) with room to spare. The figures matched the `trtol=1` run (4 pulses, PCE
97.605%, reverse charge 0.430%), but the run took 405 CPU-seconds against 222, because every
breakpoint restarts the step from its minimum. Not kept.

**Is `trtol=1` tight enough? (eff, ss_cold)** We ran the gate-level bench once at ss_cold,
phase 0, with `reltol=1e-4` on top of `trtol=1`. It gave 4 pulses, PCE 97.528%, VCE 0.93581 and
0.651% reverse charge, against 97.530%, 0.93581 and 0.651% from the CI setting, in 8.2 against
3.8 CPU-minutes.

**The logic's cells had no junction areas.** The kit's cell netlists carry no `ad`, `as`, `pd`
or `ps`. Fix: the build writes a copy of each used cell with areas on every transistor
(`rtl/cell_areas.py`, into `build/spice/spirec_ctrl.spice`). Each terminal gets 0.217 um of
diffusion beside its gate and 0.588 um of perimeter besides its width, the averages of the kit's
`sky130_fd_sc_hd__dfrtp_1` as extracted from its layout by `signoff extract signoff/spirec.toml
sky130_fd_sc_hd__dfrtp_1` (5.81 um2 and 59.8 um on 26.8 um of terminal width, so the rule
gives that flop's totals exactly). The hints are still needed. `ctrl_spice` with areas and a
20 ns step limit in place of 0.2 ns gave drv_en at 4.02 us at ss_cold (0.2 ns answer 4.00 us),
but drv_en never rose at tt and ff_hot. So the flops still race at a coarse step, and
`startup` and `idle` keep the hints (`benches/step_hints.inc`).

**The start-up bench ran 3.5 input cycles for an answer near 0.2 (startup).** It took about
19 CPU-minutes a corner. Fix: the transient stops half an input cycle after `active` has risen
and stayed high. If `active` never does, the run ends at 3.5 cycles and prints that length as
the figure, which fails the row. A corner now takes about 2.7 CPU-minutes at tt.

**The microcontroller's pins reached 1.8 V while the rail was empty (startup, eff, idle).**
They came from ideal 1.8 V sources, so the logic was clocked before any real clock source could
run. Fix: each pin is driven through a kit buffer supplied from `vout`, and the pins are held
low until `vout` passes 1.0 V (`benches/macro_pins.inc`). At tt the enable time stayed at 0.21
input cycles. The idle figure now includes the pin buffers' own current (9.68 uW against 9.40).

**The trim bench used two threads a run.** libngspice reads no `.spiceinit` from the run
folder, so the trim session ran the models on its default of two threads, and four samples in
parallel took eight cores' worth. Fix: the session sets `num_threads=1` before it loads the
deck. A sample now costs 1.15 CPU-minutes instead of 2.3, with the same figures.

**Start-up detector thresholds depended on the ramp.** The block bench first ramped the rail
at 36 mV/us, where the sense node lags, and reported 0.10 to 0.21 V of hysteresis. On a
0.2 V/ms ramp the hysteresis is only 25 to 33 mV. The bench now takes both ramps. The detector
itself is not fixed yet (see the pending list).

**Efficiency post-processing refused a good run.** The measured window ends at 3/f, which in
floating point lies a few attoseconds past the last time point. Fix: the window check allows
1 ps of slack. The table is written with 12 digits, because 8 digits gave repeated time stamps.

**startup and idle lost `trtol=1` (startup, idle).** The option lived in the old pin include,
for the efficiency bench's sake, and went with it. Both benches now run at the default `trtol`
with the time-step hints. The enable time stayed at 0.21 cycles at tt and moved from 0.28 to
0.29 at ss_cold and from 0.17 to 0.18 at ff_hot, with the new pins and detector in the same
change, and no bench of the two decides on a millivolt input.

**The stopped clock leaves switch A closed (clock_stop, ss_cold and ff_hot).** We stopped `clk`
low, and in another run high, at the input's peak. The gate of MPa stayed low, and in the next
15 us reverse current took 325 mV off the rail at ss_cold and 424 mV at ff_hot. Fix: the
missing-clock monitor drops `active` without a clock. With it (`make clock-stop`, logic at gate
level), gate A is back within 0.1 V of the rail 0.74 us after the last edge, stopped low or
high, at ss_cold and at ff_hot, and the rail loses 9.5 mV at ss_cold and 2.2 mV at ff_hot in the
15 us after the stop, most of it to the 1.6 kOhm load.

**A clock stopped high moves with the rail (clock_stop).** The pins are driven by kit buffers
supplied from `vout`, so a `clk` held high falls with the collapsing rail. The first version of
the deck took that as a running clock and voided the case. Fix: the bench checks `clk` against
the level it holds, ground or `vout`.

**The macro's pin drivers were missing from the trim command bench (trim_macro).** signoff gives
a command bench only the kit cells that its listed blocks instantiate, so the harness's `buf_2`
was an unknown subcircuit. Fix: `spirec/trim_macro.py` takes the kit cells that the harness
uses and the netlist lacks from the kit's cell library.

**The active rail does not come back after a brown-out at ss_cold (brownout).** `active` dropped
at 1.047 V, 715 us into the 1 ms gap. With the load gated to 20 uA, the passive rectifier lifted
the 1 uF store only from 1.040 to 1.053 V in the 3.5 cycles after the restore, under the
first-cut detector's rising threshold of 1.078 V, so `active` never rose. The unloaded 10 nF
start-up passes easily because its store is a hundred times smaller. No fix yet. A fix has to
lower the detector's rising threshold or raise the passive rail. The present detector rises at
1.069 V at ss_cold, above the 1.053 V that the rail reached. Two reruns on later detectors, with
the logic on transistors over the whole 1.2 ms, were stopped unfinished after 92 minutes and
after about 3 hours. Fix: the bench now runs the logic at gate level, as `eff` does, and goes on
until `active` has returned and held for 25 us, and it reports the recovery time and rail
instead of the three-cycle criterion, which a 1 uF store could never meet.

**The brown-out recovers through the pins, not the detector (brownout, ss_cold).** On the
present detector, before the clock monitor was in (commit 4466c0d, 68 CPU-minutes), `active`
fell 788 us into the gap at a rail of 1.000 V, where the harness holds the microcontroller's
pins low and so resets the macro. With the load then gated to 20 uA the rail fell only to
0.995 V by the restore, above the detector's falling threshold (0.964 V), so `rail_ok` stayed
high, and `active` came back 16.0 us (0.32 input cycles) after the restore, at a rail of
1.001 V, as soon as the pins were valid again. The recovery through the detector (D2) needs
the rail under 0.964 V, which the 1 ms gap does not reach, so `make brownout-deep` starts from a
1.02 V rail and restores the source after 2.2 ms. The same 1 ms run with the clock monitor in
(commit fb9110b, before the monitor's start node got its off PMOS, 99 CPU-minutes on a loaded
machine) gave the same figures: `active` off at 788.3 us at 1.000 V, 0.995 V at the restore,
and back 16.0 us after it. Its rail at the return was not printed, because a stray quote in the
deck closed its last block early (fixed since).

**Through the macro the trim step is 3.5% smaller than in the trim bench (trim_macro, tt and
ff_hot).** The nominal steps are 3.252 against 3.369 mV at tt, and the reach is 47.0 against
48.6 mV at tt and 40.8 against 42.0 mV at ff_hot (schematic comparator). On the extracted comparator the macro gives codes 16 and 16 at tt with 40.5 mV of nominal
reach. The cause is not found. The comparator's clock and input-wire loads in the macro are the
first candidates.

**A code step of 4.2 mV at ss_cold leaves 2.55 mV of offset (trim, ss_cold, sample 4).** With
the search's half-LSB set for tt, comparator B stopped at code 17 at -2.549 mV, because code 18
trips at +1.670 mV. That is within the 3 mV row with 0.45 mV to spare (schematic comparator). On the extracted
comparator the worst of 10 samples at ss_cold is 1.96 mV, with the half LSB of 1.44 mV.

**The test-mode benches bypassed the pin harness (test_exit, trim_macro).** The harness drove
`test_en` and `test_sel` low through its own buffers. The test-mode decks therefore put the
macro's test pins on tester nets of their own, driven through 1 kOhm and not held low below a
1.0 V rail. Fix: the harness buffers `test_en_level` and `test_sel_level` as it does
`rst_n_level`, and every deck drives them. Runs of `eff` (tt, phase 0), `idle` and `startup` at
tt gave the same figures as the commit before, to the last printed digit (97.5529 %, 0.927307,
0.427449 %, 4 pulses; 11.0391 uW; 0.220085 cycles). A run of `test_exit` at tt was stopped
unfinished after 31 CPU-minutes on a fully loaded machine, and `trim_macro` was not run after
the change.

**The trim pads sat above the rail at ss_cold (trim, ss_cold).** The trim bench held the pads
at 1.6 V on the 1.5 V rail. Fix: the tester sets the pads to the lower of 1.6 V and 0.1 V under
the rail, in the trim bench and through the macro. We chose 0.1 V because the comparator works
at the rail in operation, so the trim should stay as near it as the pads allow, and the widest
search step puts each pad 60 mV off the common mode, which leaves 40 mV to the rail. tt and
ff_hot keep 1.6 V. On the extracted comparator the trim step falls with the common mode at
ss_cold: over 10 samples the least reach from mid-code is 28.8 mV at 1.3 V and 34.6 mV at
1.4 V (`make trim-corners`), while `cmp_lsb` at the rail's 1.5 V gives 43.0 mV from code 16.
We did not find what sets that fall. The trimmed offset is 1.32 mV at worst.

## Comparator and trim bank

**LSB of 5.3 mV (cmp_lsb, tt).** The clocked NMOS (4/0.5) added to the trim step per code. Fix: 10/0.15
feet and a fixed MIM load of 13 x 14 um on each node.

**LSB against energy (cmp_lsb and cmp_delay, tt).** At this common mode the step per code is set by the input branch,
which fixes the node capacitance, so an LSB of 3.4 mV or less and a balanced energy of 3.5 pJ or
less leave little room. Fix: the fixed MIM and the feet width were tuned together. The margins
are about 0.03 mV and 0.08 pJ.

**1 mV decision delay of 22 ns at ss_cold (cmp_delay).** At a 1.5 V rail and -20 C the two standard
thresholds add up to about the rail. Fix: low-Vt latch pairs, 3.4 ns now. Their mismatch
coefficients are larger, but the offset spread over samples did not change (6.5 mV).

**Offset of 20 mV at code 16 on the first extracted core (cmp_lsb, tt).** The clocked feet shared
diffusion, so `sa` had more junction than `sb`. Paired tracks had different spans, and adjacent
tracks gave `fa` and `outp` couplings that `fb` and `outn` lacked. The latch sources `tp` and
`tn` differed by 0.33 fF, and that gap alone moved the trip by 2 mV in a netlist test. Fix: the
feet are four islands, paired tracks run over the same span with grounded shields between all
tracks, and `tp` and `tn` are joined in place. The trip at code 16 is now -0.84 mV (extracted).

**Extracted LSB (cmp_lsb).** Without wire loads the schematic gives 3.61 mV at tt, and the first
extracted core with the old 13 x 14 um fixed load gave 3.05 mV. We tried fixed loads of two
9.75 um squares a node and then two 9.65 um squares, which gave 2.88 mV at tt on the extracted
core. The low-Vt latch supply (below) then cut the LSB to 2.76 mV, and the trim bench's reach at
tt to 39.7 to 40.0 mV on 8 samples. The squares then went to 9.45 um, which gave 2.849 mV at
tt, and the trim search's half LSB followed it (`LSB_V`).

**Reach at ff_hot (cmp_lsb, extracted).** With the 9.65 um squares the reach was 43.2 mV at tt
and 46.5 mV at ss_cold but 36.6 mV at ff_hot. On that core (`cmp_lsb` at split corners of a
scratch configuration), at ff and 85 C with typical res and cap the LSB is 3.03 mV (2.95 mV at ff and 27 C, 2.94 mV at tt and 85 C), and at tt with the low res and cap
corner it is 2.32 mV, with the high one 3.48 mV. So the loss at ff_hot comes from the kit's low
cap corner. There the MIM's perimeter term falls from 0.19 to 0.03 fF/um. A 1x1 um unit then
loses 31% and a 9.65 um square 14%, and the LSB falls by a fifth. As a third attempt we built
the fixed load from the trim's own 1x1 um units without switches, 138 a node in two
common-centroid arrays beside the trim array. On the standard-Vt latch supply this gave reach
43.2, 42.0 and 40.6 mV at tt, ss_cold and ff_hot, and 39.0 mV least of 10 samples at ff_hot in
`make trim-corners`. With the low-Vt latch supply and 131 units a node it gave 43.0, 39.3 and
40.3 mV. What is left is the transistor and wiring share of the nodes, which does not follow the
cap corner, and the process and temperature spread of about 8% about tt. The reach from code 16
is 15 steps, so 41 mV at every corner with a tt LSB of at most 2.9 mV allows a fall of 5.7%. The
unit arrays also raised the comparator's lowest working rail at ss_cold from 0.91 to 0.92 V
(no decision at 0.91 V), which left the start-up detector's V_off 6 mV short, and its 800 mV
decision at ss_cold took 3.02 ns against 3 ns on the standard-Vt supply. We kept the squares.
With the present 9.1 um squares and the clkbuf_4 clock the reach is 42.6 mV at tt, 43.7 mV at
ss_cold and 36.0 mV at ff_hot. The architecture
states the 41 mV at tt, where it is met. The case stays on the pending list.

**A large step during the precharge skewed the next decision (decide, extracted).** With the
sequence's steps 10 or 125 ns after the falling clock edge, the first decision of +1 mV after
+800 mV, and of -1 mV after -800 mV, went the wrong way at every corner. While the clock is low
the feet are off, and `sa` and `sb` charge through the input pair to the highest level their
gates reach, so a gate that falls during the precharge leaves its source high. At tt `sa - sb`
was 322 mV before the next edge (a scratch copy of the `decide` deck on the extracted
comparator, +800 mV then +1 mV stepped 125 ns into the precharge; 0.00004 mV with the fix). The bench had stepped 9 ns before the falling edge, the one
phase that hides this. Fix: a low-Vt PMOS (0.42/0.35) between `sa` and `sb`, gated by `clk`,
ties them together through the precharge, and both now start each evaluation at the same
level. It also makes the preamp nodes charge `sb`, so at a 0.91 V rail at ss_cold `fa` reached
only 0.66 V in the precharge and the latch outputs were not reset (no 800 mV decision in
`cmp_delay`). The precharge PMOS is now 2 um wide instead of 1 um. Every decision of
`cmp_delay --at vrail=V` now completes down to 0.90 V at ss_cold, 0.72 V at tt and 0.52 V at
ff_hot (0.89, 0.71 and 0.51 V fail), and at 0.67 V at ss_hot and 0.77 V at ff_cold, where no
lower rail was run. Behind it the SR latch (`adiode_loser`) holds at 0.72 and 0.90 V, and at
ff_hot down to 0.53 V; at 0.52 V the losing output reaches the rail and q dips.

**Trim reach under the macro's clock (trim, tt).** The comparator benches clocked the
comparator through 1 kOhm from an ideal pulse, so its edges were tens of ns slow, while the
macro drives it from a clkbuf_4. With the buffer and the 15 fF wire the step per code reads
about 2% lower, and together with the equaliser the trim bench's reach at tt fell to 39.0 to
39.4 mV on its 40 samples (40.3 mV from code 16 in `cmp_lsb`). The upward reach is 15 steps,
and the steps shrink toward code 31, so it had almost no margin. Fix: the fixed load is now two
9.1 um squares a node. In `cmp_lsb` at tt 9.15, 9.1, 9.05 and 8.95 um gave LSBs of 2.835,
2.857, 2.882 and 2.930 mV and reaches of 42.3, 42.6, 43.0 and 43.7 mV. We took 9.1 um, because
the model's trim yield falls under 99% at an LSB of 2.88 mV (98.9% against 99.0% at 2.86 mV).
The trim bench now gives 41.3 to 41.8 mV on the 40 samples, and the search's half LSB follows
the new LSB (`LSB_V`, 2.857 mV).

**Comparator energy (cmp_delay, extracted).** The energy is 2.03 pJ idle and 3.61 pJ for a
balanced decision at tt and 2.06 and 3.61 pJ at ff_hot, against 2.0 and 3.5 pJ, because the node
capacitance follows the finer LSB. The low-Vt latch supply added about 0.2 pJ at ff_hot. The
idle power row stays under 20 uW. Open (pending list).

**Code pins tied through 1 kOhm slowed the efficiency bench (eff, tt, extracted).** While the
layout was being balanced, the idle bench on one version of the extracted core took 1287
CPU-seconds with the code pins tied by 0 V sources and 73 with 1 kOhm ties, so the ties were
changed. With 1 kOhm ties, and with 1 kOhm plus 1 pF, `eff` then slowed to over 15 minutes a
run on the final layout, while 0 V ties ran a 12 us stretch in 19 s. On the final layout the
idle bench takes 74 s with 0 V ties and 70 s with 1 kOhm ties. The 0 V ties were restored. We
did not find out why the resistive ties slow `eff`.

**The noise estimate and its window (cmp_noise, tt).** The preamp integrates for about a
nanosecond, which `.noise` cannot follow. So we freeze it at its mean level over the evaluation
window, which opens when the clock crosses half the rail and closes when the winning output
reaches a tenth of it. The frozen input-referred spectrum is weighted by the sinc² of the window
T = A·C/gm, where A is the gain measured in two transients at ±2 mV. The latch's kT/C across its
output pair is added through A. At tt this gave 0.589 mV rms (preamp 0.390, latch 0.442,
A = 1.10, T = 1.12 ns, 17.4 fF) on the extracted comparator before the equaliser, and gives
0.583 mV (preamp 0.394, latch 0.430, A = 1.13, T = 1.10 ns, 17.4 fF) now. Closing the window at
a twentieth or a fifth of the rail gave 0.625 or 0.559 mV. The other choices (frozen level, latch frequency,
noise below 1 kHz, step and tolerance) move it by under 3%. It stays an estimate.

**ngspice 45 runs no .noise with KLU (cmp_noise).** KLU is its default solver, and the analysis
stops with "Noise simulation is not (yet) supported with 'option KLU'". Fix: the deck sets
`.option sparse`, and it exits 1 when the noise analysis is incomplete.

**A stalled transient still printed a noise figure (cmp_noise, tt).** With 1 GH chokes on the
preamp nodes, the −2 mV transient stopped at 14 ps. ngspice then built the gain from a
half-empty expression and printed 0.797 mV. Fix: 1 MH chokes, with gm/C read above 1 MHz (at
1 kHz a choke lifts the node impedance by 7%). Every measure starts from an impossible value and
is checked, every analysis is checked, and the deck quits with status 1. A pytest runs the deck
on a stand-in comparator with known answers.

**The kit's poly resistor is noiseless apart from its heads.** A `res_xhigh_po` of 21.2 kΩ gave
1.63 nV/√Hz in `.noise` against 18.8 nV/√Hz for 4kTR, because its body is a voltage-dependent
resistor that ngspice leaves without noise. The comparator holds no poly resistor, and a test
keeps it that way.

**The noise estimate is over budget at ff_hot (cmp_noise).** It reads 0.743 mV against 0.7 mV
(0.462 mV at ss_cold), because the preamp gain into the latch falls to 0.94 and the latch's
kT/C gives 0.571 mV of the total. Not fixed: a larger latch capacitance or more preamp gain
changes the drawn comparator's LSB, energy and lowest rail, which are at their limits too.

**Trim yield of 94.9% with votes in the last two steps (trim yield model, tt).** The first
voting search read three times in its first three steps and voted (lead 8, up to 128 reads) in
the last two. A binary search tests the code next to the trip point in the step of that code's
lowest set bit, so code 16 and the multiples of 4 get their close call in a three-read step,
and there about 8% of comparators failed. With the LSB (2.849 mV) and reach (42.6 mV) of
`cmp_lsb` and the noise estimate (0.589 mV) at tt, 10 000 samples gave 83.5% of macros within
1.5 mV with three reads a step, 94.9% with the last two steps voting, and 98.8% (lead 8) or
99.4% (lead 12) with all five voting. Fix: every step votes. Six agreeing reads decide at once,
and a split opening reads on until one side leads by 12 or holds 65 of 128. The model now gives
99.2% at a sigma of 7.45 mV and 99.1% at 10 mV, 45.6 reads and 25.3 us a comparator on average
at 2 MHz (78.5 us at most). A noiseless part takes 30 reads against 25 before, so the trim bench
gains 10 cycles a sample. A unanimous opening lets a wrong close call through now and then, and
a longer opening buys little (99.1 to 99.5% over two seeds with openings of 6 to 8 reads).

**The losing output at the lowest rails (adiode_loser, adiode_loser_pulse).** At the
comparator's lowest working rails the losing output rises past half the rail before the latch
resolves. We put the active diode, with its driver on, behind the extracted comparator, set and
cleared the latch with 800 mV decisions and followed each with decisions of 1, 1 and 0.2 mV.
The loser reached 0.90, 1.12 and 1.37 times half the rail at ss_cold (0.91 V), tt (0.74 V) and
ff_hot (0.55 V). q never dipped or rose, and the gate moved by under 1 nV. On the present
comparator, with its equaliser, the loser reaches 0.93, 1.13 and 1.39 times half the rail at
0.90, 0.72 and 0.53 V, again with no dip or rise of q. With stand-in
outputs whose loser peaks at up to 0.75 of the rail at ss_cold and 0.8 at ff_hot, q did not
move either. Both outputs rise together, so the valid gates' inverters (0.35 of the rail) block
the write before the loser reaches the 0.75 gates. `cmp_delay` still counts 2 errors at ff_hot
0.55 V with its own threshold of half the rail. No fix is needed.

**A trip point depends on the decision before it (trim_history, tt).** The tester changes the
pads at its strobe, 50 ns into the precharge. During precharge the feet are off and the input
pair's sources float; they charge up through the input devices and nothing pulls them down, so
the first 50 ns with the old pads leave a residue. Before the next edge `sa - sb` was +21.7 mV
after a +120 mV decision and -20.2 mV after -120 mV, and the next trip point moved by about 0.5%
of the previous differential (1.17 mV between +-120 mV, 0.07 mV between +-7.5 mV). Pads through
1 Ohm, 5 fF loads in place of the latch and 300 Ohm in place of the mux changed little (0.98,
1.17 and 1.20 mV). In `trim.trip_point` the first step at the centre follows the +120 mV end
read, so a trip point up to 0.6 mV below the centre read as lying above it. That was B's
0.029 mV in the earlier runs. Fix: one decision at the centre is discarded after the ends of a
full bracket are read (one cycle a full-bracket trip point). In `trim_history` that cut the
error of a full-bracket search whose first step lay 0.3 mV above the trip point from 0.33 to
0.02 mV. Changing the pads 240 ns after the edge also worked (0.007 mV), but suits only a bench
that reads q, not a tester that reads `cmp_out` after the falling edge. The near bracket keeps
no discarded read, since its ends leave 0.07 mV. The precharge equaliser added later ties `sa`
and `sb` together through the precharge, which removes the residue at its source, and the
discarded read stays in the tester.

**The trim bench's neighbour trip points cost a fifth of its time (trim, CI).** The clean-clone
CI run of commit e77efa0 took 206.5 CPU-minutes against 200, and the trim bench was 77 of them.
Its trip points at the found code plus and minus one (44 of about 210 clock cycles a sample)
feed no row: they showed that the search rounded to the nearer code, and in that run it did on
79 of the 80 comparators, the 80th (sample 30, A) lying 1.458 mV off at its code against
1.449 mV at the next, a tie within the bisection's 59 uV. Fix: the sign-off bench measures the
found code, mid-code and both ends only, and `make trim-macro` still measures the neighbours
(`characterise(..., neighbours=True)`).

**The trim bench still over its CPU share (trim, tt).** CI allows the bench 1.0 CPU-minute a
sample, and it took 1.47 to 1.57 there. On the 8-core development machine, which other runs
share, `signoff sim` of 2 and of 5 samples at tt on one core took 166 and 165 CPU-seconds a
sample. A standalone run of sample 1 shows where the time goes. Loading the deck took 4 s and
the transient 149 s, of which the device loads were 71%. The run had 170 clock cycles of 175
time points each (22% of them rejected) and 3.9 Newton iterations a point. Of the 140 points
a cycle keeps, about 75 fall in the 20 ns after the rising edge and 40 after the falling edge,
and 25 are set between the edges by the 20 ns step limit that `.tran 20n` implies. We tried the
changes below. Iterations are the Newton iterations over samples 1 to 5 as a share of the
bench's before, or of a 20-cycle run where marked, and trip points are the 36 of those samples
in cells of 58.6 uV.

| change | Newton iterations | trip points against the bench before | kept |
|---|---|---|---|
| `.options klu` | the same (KLU is ngspice 45's default) | the same | no |
| `.options sparse`, `bypass=1` or `itl4=20` | the same (20 cycles) | | no |
| `method=gear` | 29% more time points (20 cycles) | | no |
| `trtol=15` | 0.86 (20 cycles) | up to 0.59 mV on sample 1, A's code 17 became 16, split votes | no |
| `reltol=1e-3` from 30 ns after each rising edge to 20 ns before the next | 1.46 on sample 1 (split votes, 283 cycles) | up to 0.29 mV | no |
| 100 or 250 ns step limit, both comparators clocked | 0.94 (20 cycles) | 4 of 8 moved a cell on sample 1 (250 ns) | no |
| narrow brackets of 8 steps, 7 at the found code | 0.84 | 24 equal, 11 a cell, 1 two cells | no |
| narrow brackets of 7 steps at mid-code and the found code, 6 at the ends | 0.78 | 18 equal, 13 a cell, 4 two, 1 three (code 0) | yes |
| and the idle comparator's clock stopped | 0.74 | code 31 up 0.12 to 0.29 mV, the rest within 0.18 mV | yes |
| and a 100 ns step limit | 0.69 | 27 as without it, 9 a cell | yes |

The narrow brackets rest on the bisection grid. Both brackets of `trim.trip_point` end in cells
of 58.6 uV, and a bracket on the same grid that spans a power of two of cells ends in the same
cell, so the bench places each bracket from what the search already knows and reads no ends.
The found code's trip point lies less than one step below +LSB/2, mid-code lies about one LSB
from it for each code between them, and the ends lie below the line through mid-code by 2.7 to
3.1 mV at code 0 and 1.1 to 1.7 mV at code 31 (the bank's steps shrink toward both ends). A
trip point outside its bracket is measured as before. For a comparator without memory the
results are unchanged, but on the circuit a trip point depends on more than the last decision.
At code 31 of sample 4's B, bisected to 3.7 uV with both clocks running, it read 41.964 to
41.993 mV in eight bisections with different reads before them, and at code 0, where every
unit's plate floats, the order of reads moves it by up to three cells. So any change in the
order of reads moves some trip points by a cell or two, and a match within 0.05 mV is finer
than the bench repeats.

Stopping the idle comparator's clock is what test mode does in the macro. With both clocked,
the other comparator's decisions on the shared pads had moved the trip points, most at code 31
(0.12 to 0.29 mV), where the other one decides with a large overdrive every cycle. The deck
keeps both clocks running unless its tester stops one, so `trim_history` still runs both, but
it shares the 100 ns step limit and has not been run again.

On samples 1 to 5 the found codes are unchanged on all 10 comparators. The offset after trim
moves by 0 to 0.06 mV, the reach by 0.12 to 0.18 mV and the untrimmed offset by at most 0.06
mV. A sample now takes 124 cycles when one comparator trims to 16 and 132 when neither does.
Run side by side with the bench before on the two cores, sample 1 took 122.5 against 181.0
CPU-seconds and, on swapped cores, 103.4 against 139.5, so about 0.7 of before. `signoff sim`
gave 105 and 99 CPU-seconds a sample for 2 and 5 samples, against 166 and 165 before, but those
runs came later in the day and the machine's load had changed. Scaled from the CI figures, 0.69
to 0.74 gives about 1.0 to 1.15 CPU-minutes a sample, so the share is not shown to be met.

## Switches and test mux

**Dead band in the test mux (tmux, ss_cold).** Standard-Vt transmission gates at 1.5 V and ss_cold gave
59 kOhm near 0.9 V. Fix: low-Vt devices, made long (NMOS 24/0.3, PMOS 80/1) to hold the leakage
at 0.37 nA.

**Negative break-before-make gap (tmux).** The feedback came from the NMOS gate while the slow PMOS
gate was still moving. Fix: feedback from the PMOS gate through a high-trip inverter.

**NVC NMOS of 1.61 ohm at ss_hot (make crossings, switch_ron).** The clamp was sized for
1.2 ohm at ss_cold, but at 85 C on a 1.5 V rail the lower mobility gave 1.61 ohm against the
1.5 ohm budget. Fix: six copies of the 18-finger device in place of five (864 um a side). The
switch_ron bench now gives 1.34 ohm at ss_hot, 1.00 at ss_cold, 0.88 at tt and 1.01 at ff_hot.

## Control logic and start-up detector

**Two ports on one net.** `rst_a` and `rst_b` are the same signal and a subcircuit cannot alias
ports. Fix: a buffer on `rst_b`.

**The clock tree stopped on a kept clock gate (flow).** With `gate_a` and `gate_b` marked
dont_touch, the clock tree builder stopped with ODB-0370 when it reconnected their CLK pins.
Fix: only the comparator clock drivers and the pin driver are kept, and the clock gates are left
to the flow.

**A constant taken as a power net (flow).** Our netlist carries the reset synchroniser's
constant 1 as a literal, which OpenROAD read as a net of type POWER, and routing stopped with
DRT-0305. Fix: the flow's copy of the netlist takes its constants from a `conb_1` tie cell.

**Kept cells left off the power grid (flow).** global_connect skips a dont_touch cell
(ODB-0383). The drivers were kept from floorplan on, so the routed block had no supply on them
while the flow reported no violation. Fix: they are marked dont_touch after the power grid
step, and the final database has them on VDD and VSS.

**No worst slack per corner (flow).** In this OpenROAD, `report_worst_slack` takes no
`-corner`. Fix: the report hook calls `sta::worst_slack -corner` for each corner.

**drv_en released without a synchronised edge.** A `test_en` pulse too short for the
synchroniser let drv_en return at once. Fix: raw `test_en` also clears the count and the
drv_en register.

**Comparator clocks fail below a 1.0 V rail at ss_cold (ctrl_spice).** The and2_0 cells that Yosys picked
could not drive 50 fF. Fix: clkbuf_4 on `clk_a` and `clk_b`. The logic still needs 1.0 V
there because a nor2_1 on drv_en is slow at 0.95 V.

**Start-up detector (por).** The first attempt had no falling threshold (its picoampere divider
could not follow a falling rail) and no operating point at ss_cold (an nfet of L = 20 um next
to a floating node). The second uses stacks of 10 and 15 um devices, a 75 fF MIM capacitor on
the sense node against coupling from the stacks' gates (a false trip at 0.6 V without it), and
plain skewed inverters in place of a Schmitt trigger, which was coupled below ground and stuck.

**Start-up detector hysteresis of 25 to 33 mV (por).** The hysteresis branch added only a third
of the weak pull-down's current, while the sense current changes by a factor of about e for
every 50 mV of rail at ss_cold. We switched in a branch of about five times the weak current
(a 0.42/0.5 switch over 3 x 0.42/13) and resized the high-Vt sense device to 30/1. The
hysteresis is now 0.104 V at ss_cold, 0.109 V at tt and 0.129 V at ff_hot on the 0.2 V/ms ramp,
and at least 0.1030 V on 8 mismatch samples at ss_cold. The stacks are written by
`cells/gen_por.py`.

**rail_ok stuck high on a fast collapse (por, ss_cold).** With the stronger branch and the 75 fF
guard, the sense node fell about 100 mV behind a 36 mV/us collapse (the stacks act as about
18 MOhm against the guard). The standard-Vt first inverter could then no longer lift `trip_n`
below 0.85 V, and the bench counted 3 edges. Fix: a 10 fF guard and a low-Vt first inverter.
The fast V_off is now 0.925 V at ss_cold, with no false trip on the fast rise.

**Model bin in the sense device (por, ss_cold).** A 3.5 um finger of the high-Vt PMOS moved both
thresholds by 60 to 90 mV against a 3.75 um one. The sense device uses two 15 um fingers, far
from that width.

**Edges counted at 0 V (por, ss_hot).** At 85 C leakage holds `rail_ok` a few mV above half of
a rail near 0 V, and the counter gave 6 edges. A level now counts as high only 10 mV above half
the rail, with the rail above 0.1 V.

**The comparator sets the lowest working rail (cmp_delay, adiode_turnoff, a copy of
ctrl_spice).** At ss_cold the comparator gives no decision at 0.93 V and decides in 175 ns at
0.95 V, while the logic still works at 0.92 V (drv_en 215 ns after its edge). The budget then
asks for V_off of at least 1.00 V and V_on of at most 1.072 V, 72 mV apart against the 0.1 V of
hysteresis. We kept V_on at 1.062 V and the hysteresis at 0.104 V, so V_off is 0.958 V. A copy
of the comparator with low-Vt second-stage PMOS decided at 0.92 V in 12.6 ns (next entry).

**Low-Vt latch supply (cmp_delay, cmp_lsb, trim).** The latch supply switches `XMPsa` and `XMPsb`
are now low-Vt at the same 4.6/0.5, so they open while the preamp nodes are still apart at a low
rail. We count a decision when both 1 mV runs of `cmp_delay --at vrail=V` put the right output
through half the rail within 250 ns, with the loser under 0.9 of the rail. The extracted
comparator then worked down to 0.91 V at ss_cold, 0.74 V at tt, 0.68 V at ss_hot, 0.55 V at ff_hot
and 0.78 V at ff_cold (0.95, 0.85, 0.80, 0.70 and 0.95 V before). At ss_cold 0.90 V, `outp` wins
every input. At these rails the bench's own error count is 2, because the losing output rises
past half the rail before the latch resolves (1.3 times half the rail at ff_hot, 0.55 V). The
old comparator did the same at its limits. Whether the SR latch ignores such a pulse has not
been simulated. The switches also cut the trim step, so the fixed load shrank (above). The 1 mV
decision is faster (1.91 ns at tt, 2.99 ns at ss_cold). In the CI run of 7d2c966 the untrimmed
offset's sigma over 40 samples rose from 5.95 to 7.45 mV and the least trim reach fell from
41.3 to 40.8 mV, against the 40 mV row.

**Detector thresholds fell 0.3 V from cold to hot (por).** The 30/1 high-Vt sense device ran in
deep subthreshold, so V_off fell from 0.958 V at ss_cold to 0.653 V at ss_hot, while the
comparator's lowest working rail falls only 0.23 V. Fix: a 0.42/8 standard-Vt sense device near
moderate inversion, against stacks of 74 x 0.42/10.7 (weak) and 47 x 0.42/10.4 (hysteresis).
V_off now falls 0.22 V from ss_cold to ss_hot, and every corner clears the comparator's rail by
0.05 V at nominal: V_on/V_off 1.069/0.964 V at ss_cold, 1.000/0.889 V at tt, 0.871/0.743 V at
ff_hot, 0.876/0.744 V at ss_hot and 1.113/1.013 V at ff_cold. Wider sense devices fall into
another model bin, with a higher threshold and a steeper drift, so the device stays narrow. Its
mismatch grew as a result. On 8 samples at ss_cold V_on is 1.063 to 1.077 V and V_off 0.958 to
0.972 V (sigma 5.2 mV), and 2 of the 8 meet every budget. This is the third attempt at the
ss_cold window, and it stays on the pending list.

**rail_ok rose early on a fast rail at ff_cold (por).** With the longer stacks and the 10 fF
guard, `rail_ok` reached 0.26 V on the 36 mV/us rise while the rail was still more than 50 mV
below V_off. Fix: a 4 x 4 um guard of about 35 fF, which holds it at 0.003 V. The guard also adds
a few millivolts of hysteresis on the slow ramp.

## Missing-clock monitor

`spirec_clkmon` pulls `alive` low when the clock stops. It has two timing nodes. Node high is
discharged while `clk` is high and reset to the rail while it is low, and node low does the
reverse, so whichever phase the clock stops in, one node keeps falling. Each node is read by its
own Schmitt trigger, an NMOS pair in series with a feedback device from the rail to their
middle, pulled up by a copy of the reference current. Its rising threshold lies 0.08 to 0.92 V
above the falling one, and the reset to the rail always clears it. `alive` is high while both
triggers read high and the reference has started. A running clock resets each node every half
period, before it reaches the trigger's falling threshold, and the first edge after a stop
resets the tripped node within a few ns, so `alive` returns on that edge.

| port | direction | function |
|---|---|---|
| clk | in | the macro's clock pin |
| vdd, vss | supply | the rail (`vout`) and ground |
| alive | out | 1 while the clock runs and the reference has started |

Both nodes are discharged by copies of one self-biased current, a beta multiplier whose resistor
is a stack of 32 low-Vt NMOS devices with their gates on the rail. The start node is coupled to
the rail by a MIM and pumped by the clock. While it is high it pulls the PMOS mirror on and
holds `alive` low, and a copy of the reference pulls it low once current flows.

### Trip time

The trip time is the time the node takes to fall from the rail to the trigger's falling
threshold, plus the trigger's own delay:

    t_trip = C * (V_rail - V_trip) / (2 * I_ref) + t_trigger

with C the node's capacitance, about 23.5 fF (the 0.8/1 gate and the trigger's two 0.42/2 gates,
measured from the slope), V_trip the trigger's falling threshold and I_ref the reference
current. Each term moves as follows.

- Rail. I_ref is n * UT * ln 8 over the resistor, and the resistor's conductance goes as (V_rail
  - V_t) of a low-Vt device, so I_ref grows 3.5 times from the lowest working rail to 1.9 V at
  tt. The swing V_rail - V_trip grows by the same 3.5 times, because V_trip stays near 0.5 V.
  The ratio is what sets the trip time, and it moves by under 5 %. A plain long-channel current
  would instead grow as (V_rail - |V_tp|)^2, ten times or more over the same range.
- Process and temperature. I_ref goes as mu * Cox * UT. UT * mu falls as T^-0.5, which alone
  makes 85 C trip 19 % later than -20 C, and the bench shows about 30 % on 1.9 V. At 1.9 V ss
  and ff differ by about 35 % in I_ref at the same temperature, through the resistor's mobility
  and threshold. V_trip moves by 0.12 V between ff_hot and ss_cold, 9 % of the swing on 1.9 V.
- Capacitor. The timing capacitance is gate oxide, like the resistor's, so Cox cancels and the
  kit's MIM corner (about 12 % on the area term) does not enter. In an earlier cut the same
  circuit spread 1.43 times over the three lock corners with a 4 x 4 um MIM, and 1.20 times with
  a gate of about the same capacitance.
- Mismatch. Most of it is in the reference's PMOS mirror, which runs in weak inversion, so an
  error r in its ratio moves I_ref by ln(r) / ln(8). Two 4/16 devices a side give 3.2 % (sigma
  of I_ref, 16 samples at ss_cold on 0.964 V, against 8.7 % with one 4/4). By our estimate the
  sinks add about 2 %, and the trigger's threshold has a sigma of 3.7 mV, under 1 % of the
  swing. The bench's samples give a sigma of 4.5 to 6 % on the trip time, so we count on 15 %
  either way.
- Trigger delay. The trigger's output rises with about I_ref into 2 fF while the node keeps
  falling, which adds 0.08 us at ff_cold on 1.9 V and up to 0.58 us at ss_hot on 0.743 V. This
  is the part that still grows at low rails.

| corner | rail | I_ref | V_trip | ramp by hand | bench trip (worst of two) |
|---|---|---|---|---|---|
| tt | 0.889 V | 8.0 nA | 0.51 V | 0.56 us | 0.93 us |
| tt | 1.9 V | 28.2 nA | 0.57 V | 0.55 us | 0.73 us |
| ss_cold | 0.964 V | 8.0 nA | 0.57 V | 0.58 us | 0.99 us |
| ss_cold | 1.9 V | 26.5 nA | 0.62 V | 0.57 us | 0.75 us |
| ff_hot | 0.743 V | 6.6 nA | 0.42 V | 0.57 us | 0.99 us |
| ff_hot | 1.9 V | 29.8 nA | 0.50 V | 0.55 us | 0.73 us |
| ss_hot | 0.744 V | 4.1 nA | 0.44 V | 0.88 us | 1.59 us |
| ff_cold | 1.9 V | 35.9 nA | 0.60 V | 0.43 us | 0.56 us |

I_ref and V_trip are operating points of the cell (V_trip from a DC sweep of the node). The
simulated ramp is 15 to 29 % longer than the hand value, most at the lowest rails, and we have
not traced the difference further. The rest of the bench figure is the trigger's delay. The
window from the 400 ns hold to the 2 us trip allows a ratio of five. The lock corners span 0.71
to 0.99 us (1.4 times) and all eight corners 0.54 to 1.59 us (2.9 times), so with 15 % of
mismatch either way the extremes are 0.46 and 1.83 us.

**The trigger switched only with the node near 0 V (a scratch transient, tt).** The first
triggers were two 0.42/10 devices with a pull-up of about half the reference current. Their 70
fF of gate, falling at about 1 V/us, pushed as much charge into the trigger's output as the
pull-up could supply, and the output rose only when the node had reached 0.05 V (1.9 V rail) or
0.17 V (0.743 V rail). Fix: 0.42/2 devices, the timing capacitance moved to a separate gate, and
a pull-up of about the reference current.

**The reference current spread 10 % in mismatch (ss_cold, 0.964 V).** With one 4/4 low-Vt PMOS a
side the mirror, in weak inversion, set almost all of the spread (1.3 % with an ideal mirror).
Fix: two 4/16 devices a side and eight written-out ref_2 devices, 3.2 %.

**One node tripped 18 % later than the other in a mismatch sample (clkmon, ss_cold).** Both
nodes fell at the same rate, but the trigger's output on the slow side rose at half the rate,
because its pull-up (a 1/2, then a 4/4 low-Vt device) delivered only a few nA into up to 6 fF,
and that delay varied with the pull-up's mismatch. Fix: a 1/4 low-Vt pull-up, which carries
about the reference current into a smaller drain. The trigger's delay is now 0.30 us at ss_cold
on 0.964 V, and the bench's samples spread 4.5 to 6 %.

**The reference did not start from a 0.5 us ramp (a scratch ramp, tt and ss_cold, 0.964 V).** A
start node pulled up by an off PMOS's leakage reached only 0.3 V, and a long PMOS with its gate
on the bias line ended the kick while the reference current was still far below its value, after
which the reference took about 20 us to reach it. The long PMOS also drew 26 nA at 1.8 V. Fix:
the start node is coupled to the rail by a MIM and pumped by the clock, and `alive` is held low
until a copy of the reference pulls it low.

**alive rose before the reference ran (a scratch ramp, ff_hot, 0.743 V).** With a 2 x 2 um MIM,
`alive` rose 0.8 us into a 1 us ramp and the start node fell only at 3.2 us, so the ready
inverter had read the start node as low before any current flowed. Fix: a 3 x 3 um MIM, a
0.42/0.5 kick device in place of a 1/0.5 one, and a ready inverter that switches low. From a 1
us ramp with the clock running, the start node now falls after 0.7 to 4.7 us and `alive` stays
high from 2.2 to 7.5 us on (tt, ss_cold, ff_hot and ss_hot on their lowest rails, and 1.9 V).
Before that `alive` falls and rises while the reference overshoots. Not fixed: the reference
then settles slowly, because each of its bias lines carries 3 to 4 pF of gate, and its current
dips to 55 % of its final value at 20 us (tt, 0.889 V) and to 73 % at 40 us (ss_hot, 0.744 V).
For some tens of microseconds after a power-up the trip time is then up to 1.8 times the bench's
figure. The bench starts from the operating point and does not cover this.

**No model for pfet_01v8 of L = 20 um at ss.** A start-up stack of 0.42/20 devices stopped the
run at ss_cold and ss_hot (BSIM4: Pclm is not positive). No device here is longer than 16 um.

**The macro found no operating point from a charged rail with the monitor in place
(clock_stop, ss_cold, logic on transistors).** The first `make clock-stop` with the monitor
started from a 0.33 V rail instead of the 1.58 V of its `.ic`: gmin and source stepping
failed, and ngspice went on from the transient operating point without a word in the figures.
Without the monitor the same deck converged at once. The monitor's start node has no DC path
while the reference is off (a MIM, an off pump switch and the reference copy), and a 1 GOhm
resistor from it to ground made the same deck converge at once. Fix: a minimum PMOS held off
(`start_hold`) gives the node a leakage path to the rail. It leaks toward a start, and far less
than `start_sense` sinks, and the bench's figures at all eight corners stayed the same to the
last printed digit. With the logic on transistors the operating point is still not found in one
case of four (ff_hot, clock high at the start), so `clock_stop` now runs the logic at gate
level, as `eff` and `brownout` do, where all four cases converge at once. The make targets that
keep the logic on transistors with a charged rail (`test-exit`, `eff-transistor`) were not run
with the monitor (pending `transistor_logic_op`).
## Model

**The model read 1.7 points of PCE high at ff_hot (model, ff_hot).** With the switches, the
comparators and the store alone the model gave 97.6% at ff_hot against 95.8% on transistors,
while tt and ss_cold agreed within 0.1 point. The open 960 um PMOS switch leaks 28 uA at ff_hot
from the rail into its grounded terminal (0.1 uA at tt). Fix: `switch_ron` also reads the open
switch's leakage and the latch and driver's static current, and the model draws both.

**A linear leakage doubled the reverse charge at ff_hot (model, ff_hot, phase 0).** Taken as a
conductance through the 1.8 V point, the leakage gave 0.74% reverse charge against 0.39% on
transistors, because it overstated the current into a terminal a few hundred millivolts under
the rail. The gate and well of the open switch sit on the rail, so its two `switch_ron` points
(14.4 uA at 1.5 V and 28.3 uA at 1.8 V) differ only in drain voltage. Fix: the leakage follows
an exponential through both points (drain-induced barrier lowering), falling to zero with the
voltage across the switch. The model then gave 0.45%.

**A decision with no delay ran time backwards (tests/test_model.py).** The known-answer test of
an ideal rectifier, with zero delays, counted 12 switch pulses instead of 4. The switch event
fell on the clock edge itself, the model integrated a segment of zero length and the table's
time went back by a picosecond. Fix: events within 2 ps of the present one are taken at once.

**A .if in a block deck upset the kit's parameters (adiode_turnoff).** Choosing the step of the
model's short run with `.if (model_run == 1)` around `.tran` made ngspice report undefined
kit parameters (rrdl, crdlm2 and others) and stop. Fix: the step is chosen in a `.control`
block. There the netlist's `.meas ... param=` lines printed `failed`, so the deck now measures
in the control block and echoes `turnon_ns` and `turnoff_ns`, with the same figures as before
(0.90828 and 0.78051 ns at tt).

**The block decks were too slow for the model bench.** `cmp_lsb` took 250 CPU-seconds and
`cmp_delay` 64 at tt, against a bench budget of 8 CPU-minutes that `eff` mostly fills. Fix: a
`.param` selects the model's short run, with `reltol=1e-4` and a 20 ns step as in `trim` and
`decide`, and only the two codes that the model needs in `cmp_lsb`. At tt that took 6.5 and
4.1 CPU-seconds, moved the trip points by 0.044 mV, the delays by under 0.01 ns and the clock
energy from 0.130 to 0.165 pJ, and left the LSB at 2.849 mV.

**The model's fault was hard to catch with the specification's limits (model_phases).** PCE
and VCE barely follow the switch's resistance in this bench: three cycles from a store
pre-charged to 1.58 V, with a 1.6 ms store time constant, leave the rail near its start. With
the switch's multiplier dropped (m=6 to m=1, about 20 ohm) the model's worst VCE was 0.889 at
tt and 0.876 at ff_hot, caught only at ff_hot by 0.004, and PCE stayed above 92%. The planted
slip is therefore a dropped digit in the width (w=16 for w=160, about 38 ohm), which gives 0.871
at tt and 0.853 at ff_hot against 0.88 (0.897 at ss_cold, where the 1.58 V pre-charge is
already 0.93 of the 1.7 V peak).

**The model's reverse charge at its worst phase is 2 to 32 times the transistors'
(eff_worst_phase).** The model's PCE and VCE at its worst phases agree with the transistors
within 0.12 point and 0.0006, but its reverse charge does not (1.09% against 0.30% at tt, code
17). At the decision that opened the switch on transistors, the voltage across the switch was
still 6.1 mV at code 18 (tt), above the 4.8 mV trip point that `cmp_lsb` gives, so on transistors
the switch opens one clock earlier in some half-cycles. A fixed shift of +1.5 mV on the model's
threshold brings the four tt runs (codes 16 to 18) to within 0.08 point of the transistors'
reverse charge. Part of the shift is the common mode: `cmp_lsb` holds the inputs at 1.6 V, while
in the macro they sit at the rail, and a scratch run of the model's `cmp_lsb` with the common
mode at the rail put the trip at code 18 at 4.79, 5.40 and 6.23 mV on 1.6, 1.69 and 1.8 V rails
(tt). Not fixed: the model keeps the block bench's trip point, so its reverse charge errs high,
and the worst phase that it picks sits just before a step of the phase sawtooth that the
transistors may reach a few tens of nanoseconds earlier.

**The model bench's CPU time depends on the machine's load (model).** With other runs filling
the machine it took 612, 563 and 565 CPU-seconds at tt, ss_cold and ff_hot, over the 8
CPU-minutes a corner of the allocation. With the machine lightly shared it took 423, 482 and
515. The block benches, the noise estimate and the trim yield add about 45 CPU-seconds to the
bench's own `eff`. The CI run on an idle machine is in the README's CPU table.

**The trim yield stepped every code by exactly one LSB (trim yield model).** Every 1 x 1 um
unit of the code bank is its own MIM instance with its own mismatch, so the step from one code
to the next is uneven, most of all at the carry from 15 to 16, where 31 units change. The model
comparator now draws the 31 code units of each comparator from a seeded stream of their own, in
the generator's order, and the trip point at a code moves by the errors of the units that it
switches on. The fixed side's units only add to the offset. The unit's sigma is that of the
kit's combined models (`sw_mm_cmim`, 0.47% over the square root of the drawn area, with each
side grown by 0.15 um at the nominal cap corner), which is 0.41%. The kit's older
`libs.tech/ngspice` set writes 2.8% over a 0.975 um side, which is 2.87% and lies behind the
earlier estimate of 96.8%. With the model bench's inputs (10 000 samples, seed 1):

| trim yield within 1.5 mV, sigma 10 mV | tt | ss_cold | ff_hot |
|---|---|---|---|
| ideal bank (the earlier model) | 99.13% | 99.17% | 99.06% |
| unit sigma 0.41% (combined models, the model bench's) | 99.12% | 99.11% | 99.07% |
| unit sigma 2.87% (ngspice set) | 96.82% | 96.08% | 99.00% |

At 0.41% the change is inside the standard error of 0.09 points, so the search stays as it is.
At 2.87% no trim can reach 99% at tt. Keeping the code nearest zero with every trip point known
exactly gives 98.36%, because a step wider than 3.0 mV leaves some offsets more than 1.5 mV
from both codes around them (the search alone gives 97.58% without noise). The model also
leaves out that a step is C_u²/(C_u + C_j), which makes a step's error a little larger than its
unit's. The draws add about 0.65 CPU-seconds to a 10 000-sample run, which took 1.6 to 2.2.

**Keeping the nearest of the found code and its neighbours lowered the yield (trim yield
model, tt).** We tried a step after the search (`trim.nearest_code`, which runs only when the
tester calls it). It bisects the trip points at the found code and both neighbours in the
15 mV near bracket, 8 steps each, and keeps the code whose trip point lies nearest zero. A
bisection with noisy reads misplaces a trip point by about the noise (0.589 mV rms at tt), so
of two codes whose trip points lie near -1.4 and +1.4 mV it often keeps the one beyond 1.5 mV.
More reads a step help only slowly:

| reads a bisection step | yield, unit sigma 0.41% | yield, unit sigma 2.87% | mean reads | mean and longest time at 2 MHz |
|---|---|---|---|---|
| no step (search alone) | 99.12% | 96.82% | 45.5 | 25.2 and 78.5 us |
| 1 | 87.91% | 87.86% | 75.7 | 41.9 and 95 us |
| 3 | 93.08% | 92.06% | 124 | 66.0 and 119 us |
| 9 | 96.81% | 95.95% | 268 | 138 and 191 us |
| 31 | 99.19% | 97.29% | 796 | 402 and 455 us |

Not used: the production trim is the search alone.
