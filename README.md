# Spirec

Spirec is a full-wave active rectifier hard macro on SKY130 (sky130A, 1.8 V devices) for a
microcontroller's energy-harvester input. A floating AC source of 1.7 to 1.9 V peak charges a
storage rail of 1.5 to 1.8 V, which also supplies the macro. A cross-coupled NMOS
negative-voltage converter clamps the lower terminal to ground, and the higher terminal reaches
the rail through a PMOS active diode. Each PMOS is switched by an SR latch that a clocked,
trimmed comparator sets and resets at 2 MHz, so the threshold drop of a diode-connected
rectifier is gone and no bias current flows between clock edges. A start-up detector keeps the
switches open (the PMOS then works as a diode) until the rail is up, and a missing-clock monitor
opens them within about a microsecond when the clock stops, so that a microcontroller may stop
its clock while it sleeps.

Every block is a SPICE subcircuit on the kit, hand-written or, for the trim bank, the
detector's long stacks and the monitor's resistor stack, typed out by a short script beside it. The control logic is
SystemVerilog synthesised onto the kit's standard cells. The comparator core with its trim bank
is drawn (`layout/spirec_cmp.py`, a klayout.db script) and every bench that holds it simulates
its extracted netlist. The other blocks are not drawn yet and keep estimated wire loads, so each
figure below says whether it comes from the schematic, the schematic with the extracted
comparator core, or the extracted core alone.

## Block diagram

```
 inp --+--------------+--[tmux A]--> cmp A --> adiode A (SR latch, driver) --gate--> MPa: inp -> vout
       |   nvc        |                ^ clk_a, trim_a                       ^ active (drv_en)
       | MN1: inp->vss|  pad_p, pad_n -+  (test mode)                        |
       | MN2: inn->vss|                v clk_b, trim_b                       |
 inn --+--------------+--[tmux B]--> cmp B --> adiode B ------------gate--> MPb: inn -> vout
 vout --> por (MOS threshold with hysteresis) -- rail_ok --> ctrl (synchronisers, clock gates, drv_en)
 clk --> clkmon (two timing nodes on a self-biased current) -- alive --> ctrl
 clk, rst_n, test_en, test_sel ------------------------> ctrl --> clk_a, clk_b, cmp_out, active
```

## Results

The figures come from the sign-off run of `.ci/run` on a clean clone of commit 24f1675 (empty
HOME, pinned to six of eight cores, with single runs on the other two for part of the time),
read from its run folders and its table. `signoff run signoff/spirec.toml` ended `SIGNOFF PASS`
(29 of 29 items, 4 of 4 planted faults caught), and so did `signoff/spirec_cmp.toml`, with 237
tests passed. The comparator in that run has its precharge equaliser and the 9.1 um fixed load,
and `trim` and `decide` clock it through a kit clkbuf_4. The limits are the specification's, except the rows marked "own
row", which are the project's. "Schematic and extracted core" means the whole macro on the
schematic with the comparators' extracted netlist in place of their schematic. The control logic
runs at gate level (Icarus inside ngspice, with kit cells on transistors on each side of every
bridge) in `eff`, and as the kit cells' transistors in every other bench. The logic rows have no
process corner and run once.

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| power conversion efficiency, worst of four clock phases | at least 75 % | 97.61 % | 97.52 % | 95.87 % | schematic and extracted core, with the clock monitor |
| voltage conversion efficiency, worst phase | at least 0.88 | 0.928 | 0.936 | 0.921 | schematic and extracted core, with the clock monitor |
| reverse charge per input cycle, worst cycle and phase | at most 4 % | 0.48 % | 0.85 % | 0.43 % | schematic and extracted core, with the clock monitor |
| switch pulses over two input cycles, every phase | exactly 4 | 4 | 4 | 4 | schematic and extracted core, with the clock monitor |
| offset after trim, worse comparator, worst of 40 mismatch samples | at most 3 mV | 1.55 mV | not set | not set | test path, extracted core |
| trim reach from mid-code, least direction and sample | at least 40 mV | 41.3 mV | not set | not set | test path, extracted core |
| untrimmed offset, comparator A, sigma of 40 samples | reported | 6.62 mV | not set | not set | test path, extracted core |
| wrong decisions in the step sequence (every ordered pair of +-800 and +-1 mV, steps 9 ns before and 10 and 125 ns after the falling clock edge) | 0 | 0 | 0 | 0 | extracted core |
| input cycles from an empty 10 nF store to `active` | at most 3 | 0.24 | 0.28 | 0.20 | schematic and extracted core, with the clock monitor |
| idle power, input idle, 1.8 V rail, clock running | at most 20 uW | 11.3 uW | not set | not set | schematic and extracted core, with the clock monitor (its bench: 0.207 uA, 0.37 uW) |
| model PCE less transistors' PCE at phase 0, magnitude | at most 3 pp | 0.081 pp | 0.122 pp | 0.152 pp | model against schematic and extracted core, with the clock monitor |
| model: macros trimmed within 1.5 mV, sigma 10 mV (stretch) | at least 99 % | 99.13 % | not set | not set | model, with the trim bank's unit mismatch as the benches simulate it (pending `trim_yield_mim_matching`) |
| model: PCE, worst of 20 clock phases (own row) | at least 75 % | 97.68 % | 97.64 % | 96.00 % | model |
| model: VCE, worst of 20 clock phases (own row) | at least 0.88 | 0.927 | 0.936 | 0.921 | model |
| model: reverse charge, worst of 20 clock phases (own row) | at most 4 % | 0.64 % | 0.94 % | 0.87 % | model |
| model: phases with other than 4 pulses (own row) | 0 | 0 | 0 | 0 | model |
| clock monitor: `active` low after the last edge, stopped high or low, 1.9 V and the corner's lowest rail (own rows clkmon_trip_*) | at most 2 us | 0.931 us | 0.992 us | 0.986 us | schematic |
| clock monitor: false trips with 250 and 400 ns clock phases, same rails (own rows clkmon_hold_*) | 0 | 0 | 0 | 0 | schematic |
| logic: failures against its model, RTL and gate netlist | 0 | 0 | one run | one run | logic, Icarus |
| logic: outputs unknown after reset | 0 | 0 | one run | one run | logic, Icarus |
| logic: worst setup slack, ss 1.28 V, -40 C, 5% derate | at least 0 ns | 87.96 ns | one run | one run | logic, OpenROAD flow |
| logic: worst hold slack, ss 1.28 V, -40 C, 5% derate | at least 0 ns | 1.971 ns | one run | one run | logic, OpenROAD flow |
| logic: worst setup slack, ff 1.95 V, -40 C, 5% derate | at least 0 ns | 98.71 ns | one run | one run | logic, OpenROAD flow |
| logic: worst hold slack, ff 1.95 V, -40 C, 5% derate | at least 0 ns | 0.200 ns | one run | one run | logic, OpenROAD flow |
| logic: route DRC and antenna violations | 0 | 0 | one run | one run | logic, OpenROAD flow |

The table is left in `build/signoff/spirec/spec/table.md`. `signoff run signoff/spirec.toml`
ends `SIGNOFF PASS`: every row of the specification is built and met in this run, and the four
planted faults (the trim bus reversed, the model's switch width, the logic's count clear, the
clock monitor's mirror length) are
caught. The project's own items that stay open (below the specification's rows: block budgets,
crossings, make targets) are on `signoff/pending`, which CI prints. `signoff run
signoff/spirec_cmp.toml` ends `SIGNOFF PASS`: the drawn comparator core has no DRC error (the
kit's KLayout deck and Magic's full rules), LVS matches (143 devices, 12 ports), its area is
5292 um2 (77.4 x 68.3 um), and the planted layout fault (a trim unit on the wrong code bit) is
caught by LVS. In that configuration the decision bench's test mux and active diode are read as
schematic fixtures around the drawn comparator. The idle figure includes the microcontroller's
pin buffers, which the bench supplies from the rail. The datasheet (`doc/datasheet.md`) gives
the same figures with their conditions.

The efficiency figures depend on the step control, so two cross-checks were run at phase 0. A
run at ss_cold with `reltol=1e-4` on top of the bench's `trtol=1` gave PCE 97.528 %, VCE
0.93581 and 0.651 % reverse charge against 97.530 %, 0.93581 and 0.651 % from the bench as it
stands (both before the comparator was drawn). `make eff-transistor` runs the same bench with
the logic on transistors (all before the comparator's latch supply became low-Vt):

| view of the logic, phase 0 | tt | ss_cold | ff_hot |
|---|---|---|---|
| gate level (`eff`), schematic comparator | 97.605 % / 0.92732 / 0.430 % / 4 | 97.530 % / 0.93581 / 0.651 % / 4 | 95.889 % / 0.92040 / 0.391 % / 4 |
| transistors (`eff_transistor`), schematic comparator | 97.573 % / 0.92732 / 0.426 % / 4 | 97.486 % / 0.93580 / 0.647 % / 4 | 95.856 % / 0.92039 / 0.389 % / 4 |
| gate level (`eff`), extracted comparator (the CI run) | 97.540 % / 0.92730 / 0.430 % / 4 | 97.441 % / 0.93577 / 0.789 % / 4 | 95.832 % / 0.92038 / 0.391 % / 4 |
| transistors (`eff_transistor`), extracted comparator | 97.505 % / 0.92729 / 0.426 % / 4 | 97.396 % / 0.93576 / 0.784 % / 4 | 95.800 % / 0.92036 / 0.389 % / 4 |

Each cell gives PCE, VCE, reverse charge and switch pulses, from `signoff sim` of the bench at
that corner. The two views agree within 0.05 percentage points and 0.0001 of VCE, inside the 0.1 point (0.002
for VCE) that the gate-level bench must hold.

Make targets outside CI, each run once. Unless a row says otherwise they ran on the schematic
comparator before it was drawn, and the first-cut start-up detector for the brown-out. The rows
on the extracted comparator ran before its latch supply became low-Vt, with the start-up
detector of that time, and have not been rerun since, except these: the `make r4` and
`make trim-corners` rows ran on the present comparator, with its precharge equaliser and 9.1 um
fixed load, and the `make clock-stop` and `make brownout` rows ran on the design before those
two changes, with the clock monitor and the logic at gate level.

| target | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `make r4` | latch dips on +1, +1, +0.2 mV decisions from a set latch (extracted comparator), and the gate's rise | 0, 6 nV | 0, 4 nV | 0, 10 nV |
| `make trim-corners` | offset after trim, worst of 10 samples (limit 3 mV), present extracted comparator, pads at 1.4 V common mode at ss_cold and 1.6 V at ff_hot | | 1.23 mV | 1.20 mV |
| `make trim-corners` | trim reach, least of 10 samples (limit 40 mV, held at tt), same run | | **35.7 mV** | **35.4 mV** |
| `make trim-corners` | untrimmed offset of comparator A, sigma of 10 samples, same run | | 7.22 mV | 7.54 mV |
| `make trim-macro` | code found through the macro's pins, nominal, A and B | 16 and 16 (extracted) | | 16 and 16 |
| `make trim-macro` | trim reach through the macro's pins, nominal | 40.5 mV (extracted) | | 40.8 mV |
| `make test-exit` | peak switch current at test-mode exit, 5 exit points (under 20 mA); ss_cold and ff_hot on the extracted comparator | 14.4 mA | 8.84 mA | 19.93 mA |
| `make test-exit` | switch closures on a stale latch | 0 | 0 | 0 |
| `make clock-stop` | both gates back within 0.1 V of the rail after the last edge, clock stopped low / high inside switch A's on-window (at most 2.5 us) | | 0.740 / 0.743 us | 0.740 / 0.745 us |
| `make clock-stop` | rail lost in the 15 us after the stop, 1 uF and 1.6 kOhm (at most 50 mV) | | 9.5 / 9.4 mV | 2.2 / 2.3 mV |
| `make brownout` | source removed for 1 ms, load gated by `active`: `active` off at, rail then; back after the restore, rail then | | `active` off 788 us into the gap at 1.000 V (the pins held low under 1.0 V reset the macro); rail 0.995 V at the restore, `rail_ok` high throughout; `active` back 16.0 us (0.32 cycles) after the restore | |
| `make brownout-deep` | from a 1.02 V rail, source restored after 2.2 ms: `active` back after the restore | | not finished (the run passed the restore and was still going at the time of writing) | |
| `make brownout-ungated` | the brown-out with the load not gated (listed miss; first-cut detector, logic on transistors, not rerun) | | no (fails) | |

Block benches, outside CI. Each figure comes from `signoff sim benches/blocks.toml BENCH
--corner C`. The comparator rows are on its extracted netlist as it is now, with the precharge
equaliser and the 9.1 um fixed load. `cmp_lsb`, `trim` and `decide` clock the comparator through
a kit clkbuf_4 and the 15 fF wire, as the macro does, and `cmp_delay`, `cmp_noise` and the
`adiode_*` benches through 1 kOhm. At ff_hot every decision of `cmp_delay` is still made at
0.52 V, but there the losing output reaches the rail behind the latch and q dips. The PMOS switch, latch and driver rows
were run on the first cut, and those cells have not changed since. The NMOS row was run after
the NVC clamp went to six copies (`switch_ron` at tt, ss_cold and ff_hot, schematic). `make blocks` runs every
block bench at tt. The clock monitor's rows come from `make clkmon` (schematic), which runs its
bench at every corner on that corner's lowest rail, the detector's falling threshold; its trip
and false-trip rows are also sign-off rows of our own in `signoff/spirec.toml`.

| block figure | bench | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| PMOS switch on-resistance | switch_ron | 3.37 ohm | 4.94 ohm | 3.11 ohm | 3 to 5 ohm at tt, at most 6 at ss_cold |
| NMOS switch on-resistance | switch_ron | 0.88 ohm | 1.00 ohm | 1.01 ohm | at most 1.5 ohm at ss_cold |
| comparator LSB at 1.6 V common mode, extracted, clock through a clkbuf_4 | cmp_lsb | 2.857 mV | 2.933 mV | 2.410 mV | 2.75 to 2.9 mV at tt |
| comparator reach from code 16, extracted, same clock | cmp_lsb | 42.6 mV | 43.7 mV | **36.0 mV** | at least 41 mV at tt |
| decision delay at 1 mV / 800 mV, extracted | cmp_delay | 1.84 / 1.15 ns | 2.91 / 1.73 ns | 1.65 / 1.05 ns | at most 10 / 3 ns at ss_cold |
| comparator energy, idle / balanced decision, extracted | cmp_delay | **2.03 / 3.61 pJ** | 1.49 / 2.70 pJ | **2.06 / 3.61 pJ** | at most 2.0 / 3.5 pJ at 1.8 V |
| comparator lowest working rail, extracted: every decision of the bench made, and the latch clean behind it (`adiode_loser`) | cmp_delay --at vrail | 0.72 V | 0.90 V | 0.53 V | V_off less 0.05 V |
| comparator input-referred noise, an estimate (.noise of the frozen preamp plus the latch's kT/C), extracted | cmp_noise | 0.583 mV | 0.462 mV | **0.743 mV** | at most 0.7 mV rms |
| switch turn-off after the decision | adiode_turnoff | 0.78 ns | 1.39 ns | 0.80 ns | at most 30 ns at ss_cold |
| latch dips on +1, +1, +0.2 mV decisions | adiode_r4 | 0 | 0 | 0 | none |
| latch behind the extracted comparator at its lowest working rail: q dips and rises, loser peak over half the rail | adiode_loser --at vrail | 0 and 0, 1.13 (0.72 V) | 0 and 0, 0.93 (0.90 V) | 0 and 0, 1.39 (0.53 V) | none |
| latch against a stand-in loser of up to 0.75 (ss_cold) or 0.8 (ff_hot) of the rail, q dips and rises | adiode_loser_pulse | | 0 and 0 | 0 and 0 | none |
| test mux on-resistance, worst over the input range | tmux | 274 ohm | 1393 ohm | 247 ohm | at most 2 kOhm |
| test mux off leakage, inputs at 0 V and the rail | tmux | 0.37 nA | 0.002 nA | 91.4 nA | at most 100 nA at ff_hot |
| start-up detector V_on / V_off, 0.2 V/ms ramp | por | 1.000 / 0.889 V | 1.069 / 0.964 V | 0.871 / 0.743 V | V_on at most 1.072 V at ss_cold, V_off at least the comparator's rail plus 0.05 V (met at nominal; 2 of 8 mismatch samples at ss_cold meet both) |
| start-up detector hysteresis, 0.2 V/ms ramp | por | 0.110 V | 0.105 V | 0.128 V | at least 0.1 V |
| start-up detector V_on / V_off, 36 mV/us ramp | por | 0.937 / 0.936 V | 1.014 / 0.983 V | 0.813 / 0.860 V | |
| start-up detector current at 1.8 V | por_iq | 0.074 uA | 0.075 uA | 0.166 uA | at most 0.5 uA |
| clock monitor trip after the last edge, stopped high / low, on the corner's lowest rail (0.889, 0.964, 0.743 V) | clkmon | 0.931 / 0.920 us | 0.992 / 0.973 us | 0.986 / 0.976 us | at most 2 us (own rows clkmon_trip_*) |
| clock monitor trip after the last edge, stopped high / low, 1.9 V rail | clkmon | 0.728 / 0.718 us | 0.748 / 0.738 us | 0.727 / 0.711 us | at most 2 us, and above 0.4 us |
| clock monitor false trips, 2 MHz and 400 ns phases, both rails | clkmon | 0 | 0 | 0 | none (own rows clkmon_hold_*) |
| clock monitor return after the clock restarts | clkmon | 0.033 periods | 0.074 periods | 0.038 periods | at most 2 periods |
| clock monitor current at 1.8 V, 2 MHz clock | clkmon | 0.207 uA | 0.196 uA | 0.246 uA | at most 0.3 uA at tt |

The crossings of the specification's ranges were run again with `make crossings` (every block
bench at each extra corner of `benches/blocks.toml`, one run at a time) on the present design:
the extracted comparator with its low-Vt latch supply and 9.45 um fixed load, and the present
start-up detector, from a clean clone of commit 8142ae3. The comparator's `cmp_lsb` and
`cmp_delay` rows were run again, one bench at a time, on the present comparator with its precharge
equaliser and 9.1 um fixed load. The noise estimate (`cmp_noise`) was not part of either run.
Misses are in bold and stand on the pending list.

| block figure | budget | ss, 85 C, 1.5 V rail | ff, -20 C | ff, 85 C, 1.7 V peak, 1.5 V rail | ss, -20 C, res and cap low | ff, 85 C, res and cap high |
|---|---|---|---|---|---|---|
| PMOS switch on-resistance | at most 6 ohm | 4.75 ohm | 3.00 ohm | 3.84 ohm | 4.94 ohm | 3.11 ohm |
| NMOS switch on-resistance (five copies; six since, see below) | at most 1.5 ohm | **1.61 ohm** | 0.64 ohm | 1.40 ohm | 1.21 ohm | 1.22 ohm |
| comparator LSB, extracted (present comparator, clkbuf_4 clock) | | 3.13 mV | 2.26 mV | 2.16 mV | 1.93 mV | 3.66 mV |
| trim reach from code 16, extracted (same run) | at least 40 mV (the row holds at tt) | 46.6 mV | **33.7 mV** | **32.2 mV** | **28.9 mV** | 54.5 mV |
| decision delay, 1 mV / 800 mV, extracted (present comparator) | at most 10 / 3 ns | 2.89 / 1.89 ns | 1.32 / 0.83 ns | 1.82 / 1.25 ns | 2.60 / 1.53 ns | 1.97 / 1.25 ns |
| comparator energy, idle / balanced, extracted (same run) | at most 2.0 / 3.5 pJ | 1.53 / 2.78 pJ | 1.84 / 3.24 pJ | 1.38 / 2.44 pJ | 1.23 / 2.18 pJ | **2.45 / 4.39 pJ** |
| wrong decisions in cmp_delay's sequence, extracted | 0 | 0 | 0 | 0 | 0 | 0 |
| switch turn-off | at most 30 ns | 1.32 ns | 0.62 ns | 0.99 ns | 1.39 ns | 0.80 ns |
| latch dips on the R4 sequence | none | 0 | 0 | 0 | 0 | 0 |
| test mux on-resistance, worst | at most 2 kOhm | 694 ohm | 222 ohm | 410 ohm | 1393 ohm | 247 ohm |
| test mux off leakage | at most 100 nA | 1.96 nA | 0.091 nA | 84.0 nA | 0.002 nA | 91.4 nA |
| detector V_on / V_off, 0.2 V/ms | | 0.876 / 0.744 V | 1.113 / 1.013 V | 0.871 / 0.743 V | 1.069 / 0.965 V | 0.872 / 0.742 V |
| detector hysteresis | at least 0.1 V | 0.132 V | 0.100 V | 0.128 V | 0.104 V | 0.130 V |
| detector current at 1.8 V | at most 0.5 uA | 0.059 uA | 0.101 uA | 0.166 uA | 0.075 uA | 0.166 uA |
| logic: drv_en rise, clock pulses | 4.0 us, 8 and 8 | 4.002 us, 8 / 8 | 4.002 us, 8 / 8 | 4.002 us, 8 / 8 | 4.003 us, 8 / 8 | 4.002 us, 8 / 8 |
| passive rail after two input cycles | | 1.364 V | 1.448 V | 1.407 V | 1.172 V | 1.585 V |
| clock monitor trip, worst, on the lowest rail (0.744, 1.013, 0.743, 0.965, 0.742 V; `make clkmon`, present design) | at most 2 us | 1.585 us | 0.635 us | 0.986 us | 0.982 us | 0.986 us |
| clock monitor trip, shortest, 1.9 V rail, and false trips (same run) | above 0.4 us, none | 0.955 us, 0 | 0.542 us, 0 | 0.711 us, 0 | 0.738 us, 0 | 0.707 us, 0 |

After that run the NVC clamp went from five to six copies of its 18-finger device, which gives
1.34 ohm at ss_hot (`switch_ron`), and the whole efficiency bench at phase 0 then gave PCE
97.62 % and 95.90 %, VCE 0.928 and 0.921 and reverse charge 0.48 % and 0.43 % at tt and ff_hot,
with 4 pulses each; `startup` at ss_cold gave 0.27 cycles as before. The other crossing figures
do not depend on the clamp.

The trim reach follows the kit's cap corner, because the 1 x 1 um trim units lose more of their
capacitance to the MIM perimeter term than the fixed load does (see the design notes); at the
low cap corner it falls to 28.9 to 33.7 mV. The specification's reach row is held at tt.

## Comparator core layout

![comparator core](doc/spirec_cmp_layout.png)

The input pair and the clocked feet are placed common-centroid (ABBA), the latch pairs are
mirrored about the axis, and the 62 trim units sit in an 8 x 8 array with a ring of dummies,
each bottom-plate switch beside its unit, between the fixed MIM loads of the two preamp nodes
(two 9.1 um squares a node). The precharge equaliser between the input pair's sources sits on
the axis of the PMOS row, so each source takes one end of it.
Paired tracks run over the same span with grounded shields between them. The picture is drawn
by `make layout-png` from the same script.

## Getting started

The tools are those of the chip machine image: ngspice 45 with libngspice, Yosys with the kit's
sky130_fd_sc_hd cells, Icarus Verilog, OpenROAD with the OpenROAD flow scripts under `$FLOW_HOME`, Python 3.11 with NumPy and pytest, and `signoff`, the
project's sign-off command. `signoff` is needed to run anything here. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off (`SIGNOFF OPEN` means that everything that
failed is on the pending list).

`make layout` draws the comparator core into `build/gds/spirec_cmp.gds` (KLayout's Python,
`$PYTHON_EXE`), and `make layout-png` redraws `doc/spirec_cmp_layout.png`.

Run the main job, the efficiency bench at the typical corner:

    make eff-tt

Pass the tests (build, pytest, then the sign-off run of both configurations; this is what CI
calls):

    make ci

`.ci/run` installs what the project uses and then runs `make ci`.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | analog | harvester terminals, floating, each swings about -0.05 to 1.9 V |
| vout | supply out | storage rail and the macro's own supply |
| vss | ground | substrate and ground |
| clk | in | 2 MHz, rail swing, any phase to the input, valid from a 1.0 V rail |
| rst_n | in | active-low reset from the microcontroller, joins `rail_ok` |
| ta0..ta4, tb0..tb4 | in | trim codes of comparators A and B, offset binary, 16 is balanced, static |
| test_en | in | test mode: switches open, pads routed to one comparator |
| test_sel | in | comparator under test, 0 = A, 1 = B |
| pad_p, pad_n | analog | test pads, isolated outside test mode |
| cmp_out | out | latch state of the selected comparator, registered on the falling clock edge |
| rail_ok | out | start-up detector output, 1 = active mode allowed |
| active | out | the switch drivers' enable (drv_en), 1 = active rectification |

## Interface conditions

- The system keeps the rail's load under 20 uA whenever `active` is low, which includes reset,
  test mode and the start-up before `rail_ok`. Under the full load the passive rail at ss_cold
  settles near 0.98 V by hand estimate (not simulated here), below the start-up detector's
  rising threshold there (1.07 V), so a loaded rail in reset could never reach active mode.
- While `clk` runs, neither of its phases lasts longer than 400 ns. The clock may stop at any
  time, high or low. The missing-clock monitor then drops `active` within 2 us of the last edge
  (0.71 to 0.99 us in its bench at tt, ss_cold and ff_hot, 1.59 us at worst at ss, 85 C on a
  0.744 V rail), and both switches open. A stop inside a switch's on-window costs the reverse
  charge of that time plus the driver's delay (`make clock-stop`: about 10 mV of a 1 uF rail
  under a 1.6 kOhm load). When the clock returns, `active` rises after two fresh decisions on
  each comparator. In test mode raw `test_en` opens both switches without waiting for a clock
  edge.
- `rst_n` is held low for the first clock cycles after the microcontroller starts, so that
  `active` rises only over fresh comparator decisions.
- In test mode `inp`, `inn` and the pads must stay within the rail, because an input above it
  turns an off mux switch on. The trim holds the pads at 1.6 V common mode on a rail of 1.7 V or
  more, and 0.1 V under a lower rail (1.4 V on a 1.5 V rail); the widest search step, 60 mV on
  each pad, then stays 40 mV inside the rail. At ff_hot on a 1.8 V rail that switch passes 100 nA, the leakage budget,
  3 mV above the rail and 1 uA at 96 mV (165 and 247 mV at tt, 309 and 383 mV at ss_cold on a
  1.5 V rail). An input at 2.0 V draws 8.1 uA at ff_hot, 0.28 uA at tt and 15.9 uA at ss_cold
  (`tmux` bench, schematic).
- The clock and reset source runs from the same rail and must give valid `clk` and `rst_n`
  levels from a rail of 1.0 V. The detector enables the comparators near 1.1 V at ss_cold,
  while a microcontroller may need 1.5 V to start, and the passive rail alone never gets
  there. That source's own current counts in the 20 uA allowed while `active` is low. The
  whole-macro benches drive every pin, `test_en` and `test_sel` included, through a kit buffer
  supplied from `vout`, and hold the pins low until `vout` passes 1.0 V. The test-mode benches
  set the test pins' levels.

## Trim

`spirec/trim.py` is the production trim procedure. With `test_en` high, the tester holds
`pad_p` and `pad_n` at 1.6 V common mode (0.1 V under the rail when the rail is below 1.7 V)
with a differential of half an LSB and runs a 5-step
binary search over the code, MSB first. At each step it reads the comparator six times, and
six equal reads decide the bit; a split opening is read on, one read a clock cycle, until one
side leads by 12 reads or holds 65 of 128 (a tie clears the bit). Noise flips single reads only
when the trial code sits close to the answer, so a noiseless part takes 30 reads and a noisy
close call up to 128 at that step. The half-LSB differential makes the search stop at the code nearest to
zero offset rather than the one below. The first read after every code change is discarded
(see `doc/design_notes.md`). In operation each comparator runs at its operating code, the
trimmed code plus one step toward early turn-off (`spirec.trim.operating_code`). A part trimmed
at 31 has no such step, so it keeps 31 and is flagged for rejection, because adding one in five
bits would wrap to 0 and turn the switch off some 30 LSB late.

The sign-off `trim` bench runs this search on the test path of both comparators and then
measures trip points at mid-code, the found code and both ends. To keep it inside its CI time
it bisects each trip point in a narrow bracket placed from what the search found, on the same
58.6 uV grid as a full bracket, and falls back to the full bracket when the point lies outside.
Only the comparator under test is clocked, as in the macro's test mode. On an ideal comparator
the narrow brackets give the same figures as full ones with 13 to 14 fewer cycles a comparator.
On the circuit the trip points depend on the order of reads by one to three grid steps, so the
two benches agree on the codes but not to 0.05 mV (pending `trim_bench_check`).

## Model

`spirec/model.py` is a sampled-switch model of the rectifier in the efficiency bench's
condition. At each rising edge of the 2 MHz clock, each comparator compares its terminal with
`vout` against its trip point at the operating code, with a noise draw added. The decision
reaches the switch after the comparator's delay at that overdrive and the latch and driver's
delay. A closed switch joins its terminal to the rail through R_p, the NVC clamps the other
terminal through R_n, and the source drives the pair through its 10 ohm. An open switch leaks
from the rail into its terminal. The 1 uF store feeds the 1.6 kOhm load and the comparators'
and latches' own current. PCE, VCE, reverse charge and switch pulses are taken from the model's
waveform by `spirec/measure.py`, over the same two cycles as `eff`.

Every parameter comes from a block bench that the model's own bench runs at the same corner on
the cells that signoff supplies (the comparator extracted, the rest schematic). The model's runs
of the block decks select a short mode by a `.param` (`model_run = 1`, or `model_code` in
`cmp_lsb`): `reltol=1e-4` with a 20 ns step, as in `trim` and `decide`, and only the codes 15
and 17 in `cmp_lsb`. At tt this moved the trip points by 0.044 mV, the delays by under 0.01 ns
and the turn-off by 0.003 ns, and left the LSB unchanged, at about a fifteenth of the CPU time.
The block benches themselves run as before. The switch figures are interpolated in the rail, as
conductances, and the open switch's leakage as an exponential in the voltage across it.

The parameters below are those that the `model` bench printed in the clean-clone CI run of
commit 24f1675 (the comparator extracted, with its equaliser and 9.1 um fixed load, the rest
schematic).

| parameter | block bench | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| R_p at the corner's rail | switch_ron | 3.37 ohm | 4.94 ohm | 3.11 ohm |
| R_n at the corner's rail | switch_ron | 0.88 ohm | 1.00 ohm | 1.01 ohm |
| open switch leakage, terminal at 0 V | switch_ron | 0.107 uA | 0.03 nA | 28.3 uA |
| trip point at the operating code 17, 1.6 V common mode, clock through a clkbuf_4 | cmp_lsb | 2.699 mV | 2.618 mV | 2.604 mV |
| LSB, (trip at 17 less trip at 15) / 2, same clock | cmp_lsb | 2.856 mV | 2.930 mV | 2.432 mV |
| decision delay at 1 / 800 mV | cmp_delay | 1.83 / 1.15 ns | 2.86 / 1.73 ns | 1.64 / 1.05 ns |
| latch and driver, closing / opening | adiode_turnoff | 0.90 / 0.78 ns | 1.60 / 1.38 ns | 0.92 / 0.80 ns |
| rail current of both comparators, clocks and latches | cmp_delay, switch_ron | 4.97 uA | 4.33 uA | 6.44 uA |
| input-referred noise (estimate from .noise) | cmp_noise | 0.583 mV | 0.462 mV | 0.743 mV |

The `model` bench also runs its own `eff` at phase 0 on transistors, because benches share no
results, and the trim yield of `spirec/trim_yield.py` over 10 000 macro samples with the LSB
above, the noise estimate and an untrimmed-offset sigma of 10 mV (the architecture's budget;
the trim bench's 40 samples gave 6.62 mV). The reach is not limited in these samples. The
model's comparators are noiseless in the comparison with the transistors, because ngspice's
devices are silent in transient; with the noise estimate drawn (seed 1) the model's figures at
phase 0 moved by under 0.001 pp.

| figure, phase 0, same CI run | tt | ss_cold | ff_hot |
|---|---|---|---|
| PCE, model / transistors | 97.701 / 97.621 % | 97.643 / 97.521 % | 96.021 / 95.870 % |
| model less transistors (row model_agreement, at most 3 pp) | +0.081 pp | +0.122 pp | +0.152 pp |
| VCE, model / transistors | 0.92756 / 0.92787 | 0.93591 / 0.93617 | 0.92095 / 0.92114 |
| reverse charge, model / transistors | 0.437 / 0.483 % | 0.789 / 0.850 % | 0.491 / 0.426 % |
| switch pulses, model / transistors | 4 / 4 | 4 / 4 | 4 / 4 |
| trim yield within 1.5 mV, sigma 10 mV, with the bank's unit mismatch as simulated (model; stretch row at tt, at least 99 %) | 99.13 % | 98.50 % | 98.98 % |
| mean reads and time of one comparator's trim at 2 MHz (model) | 45.5, 25.3 us | 41.5, 23.3 us | 53.0, 29.0 us |

"Transistors" is the whole macro with the extracted comparator core and the logic at gate
level, as in `eff`. The model's bank draws each of the 31 switched units from the kit's MIM
matching as the benches simulate it (0.47 %um in the combined model set, 0.41 % for a 1 x 1 um
unit). The search rounds with the half LSB of tt (1.43 mV), so at ss_cold, where the LSB is
2.93 mV, the residual reaches past 1.5 mV more often. The kit's other model set gives the unit
2.87 %, and with that figure `python3 -m spirec.trim_yield` gives 96.78 % at tt, under the
stretch row, and no trim can reach 99 % (pending `trim_yield_mim_matching`). With 10 000
samples the yield's standard error is 0.09 points.

The `model_phases` bench runs the same block benches into the model at 20 clock phases, with
the noise estimate drawn, and holds the specification's efficiency limits to the worst phase
(rows of our own, model_phases_*). It takes about 25 CPU-seconds a corner, so the model's
planted fault (the active diode's switch written `w=16` for `w=160`) reruns it at every corner
cheaply; that fault drops the model's worst VCE to 0.871 at tt and 0.853 at ff_hot (0.897 at
ss_cold), under the 0.88 limit.

| model, worst of 20 phases, noise estimate drawn, same CI run | tt | ss_cold | ff_hot |
|---|---|---|---|
| PCE (at least 75 %) | 97.68 % | 97.64 % | 96.00 % |
| VCE (at least 0.88) | 0.9273 | 0.9359 | 0.9205 |
| reverse charge (at most 4 %) | 0.64 % | 0.94 % | 0.87 % |
| phases with other than 4 switch pulses | 0 | 0 | 0 |

### Sweeps

`make model-sweeps` runs the model's sweeps at tt, ss_cold and ff_hot (`benches/targets.toml`,
`model_sweeps`) and draws the plots below (`spirec/model_plots.py`, which needs matplotlib).
Every point is the worst of the 20 clock phases, without noise, in the efficiency bench's
condition: three input cycles from a store pre-charged to 1.58 V, the last two measured. The
load sweep scales the load resistor from 1.6 kOhm (1 mA at 1.6 V) to 16 kOhm. The sweeps ran
on the present design, with the comparator's parameters from its equaliser and 9.1 um fixed load
(commit 24f1675).

![PCE and VCE against input peak](doc/model_peak.png)
![PCE and VCE against frequency](doc/model_frequency.png)
![PCE and VCE against load](doc/model_load.png)
![PCE and reverse charge against clock phase](doc/model_phase.png)
![PCE and reverse charge against the operating threshold](doc/model_threshold.png)

| model, worst of 20 phases | tt | ss_cold | ff_hot |
|---|---|---|---|
| worst clock phase for reverse charge, operating code | 0.20 (0.88 %) | 0.10 (1.11 %) | 0.30 (1.05 %) |
| PCE over peaks of 1.7 to 1.9 V | 97.59 to 97.78 % | 97.47 to 97.64 % | 95.90 to 96.04 % |
| PCE over loads of 0.1 to 1 mA | 97.68 to 98.04 % | 97.64 to 97.95 % | 94.96 to 96.00 % |
| PCE at 5 / 20 / 50 / 100 kHz | 98.00 / 97.68 / 96.90 / 92.54 % | 97.76 / 97.64 / 97.01 / 91.03 % | 95.43 / 96.00 / 95.56 / 92.79 % |
| reverse charge at 5 / 20 / 50 / 100 kHz | 0.05 / 0.88 / 7.8 / 42.8 % | 0.00 / 1.11 / 11.4 / 54.2 % | 0.41 / 1.05 / 7.1 / 24.8 % |
| reverse charge with the threshold 6 mV late / 6 mV early | 3.50 / 0.01 % | 3.93 / 0.01 % | 3.42 / 0.27 % |

The clock period is a fixed 500 ns, so the reverse charge grows with the square of the input
frequency. Above about 30 kHz it exceeds the 4% that the specification sets at 20 kHz. At
ff_hot the open switch's leakage (28 uA across 1.8 V) costs about 1.6 points of PCE, and more at
light load and low frequency. The operating threshold lies one LSB plus or minus half an LSB
above the trip point at the trimmed code, which is -0.5 to +2.5 mV about the model's nominal
point (the sweep's 0), where the worst phase gives at most 1.5% reverse charge.

### Transistors at the model's worst phase and at the operating code plus and minus one

`make eff-worst-phase` runs the `eff` deck on transistors at the phase where the model's
reverse charge is worst, for the operating code 17 and for 16 and 18 on both comparators
(`eff_worst_phase` in `benches/targets.toml`). Each was run once, before the NVC clamp went to
six copies. The four tt runs and the ss_cold code-18 run chose their phase with the model as it
was before its leakage law changed; at tt the phases are the same with the present model.

| code, corner | model's worst phase | PCE, transistors (model) | VCE, transistors (model) | reverse charge, transistors (model) | pulses |
|---|---|---|---|---|---|
| 16, tt | 0.65 | 97.534 % (97.573) | 0.92711 (0.92663) | 0.999 % (2.366) | 4 |
| 17, tt | 0.30 | 97.552 % (97.612) | 0.92729 (0.92691) | 0.299 % (1.087) | 4 |
| 18, tt | 0.95 | 97.538 % (97.614) | 0.92717 (0.92687) | 0.032 % (0.290) | 4 |
| 16, ss_cold | 0.50 | 97.502 % (97.553) | 0.93574 (0.93515) | 1.142 % (2.564) | 4 |
| 17, ss_cold | 0.15 | 97.530 % (97.620) | 0.93618 (0.93579) | 0.516 % (1.230) | 4 |
| 18, ss_cold | 0.95 | 97.475 % (97.590) | 0.93567 (0.93544) | 0.015 % (0.475) | 4 |
| 16, ff_hot | 0.70 | 95.822 % (95.915) | 0.92010 (0.91985) | 1.007 % (2.187) | 4 |
| 17, ff_hot | 0.40 | 95.810 % (95.913) | 0.92016 (0.91992) | 0.546 % (1.192) | 4 |
| 18, ff_hot | 0.10 | 95.811 % (95.928) | 0.92028 (0.92010) | 0.185 % (0.573) | 4 |

Every run meets the efficiency rows. The model's PCE stays within 0.12 points of the
transistors', but its reverse charge at its own worst phase is 2 to 32 times theirs (at most
1.14% on transistors, code 16 at ss_cold). In the macro the comparator opens the switch at a
higher input than its static trip point, so on transistors the switch opens one clock earlier
in some half-cycles (see the design notes).

## Control logic bench and flow

The `logic` bench (`python3 -m spirec.logic_bench`) runs the RTL and the synthesised gate netlist
of `spirec_ctrl` in Icarus, with the kit's functional cell models, against a reference model
written from the intended behaviour (`benches/ctrl_model.sv`). The testbench
(`benches/ctrl_bench.sv`) works on a grid of 25 ns slots, 20 to a clock period. It raises and
drops `test_en` at every phase in pulses of 1 to 130 slots, and toggles `test_sel` at every phase
both in and out of test mode. It drops `rst_n`, `rail_ok` and the clock monitor's `alive` at
every phase, and stops the clock high and low during a test request, a reset and a drop of
`alive`, which must open the switches with the clock stopped and let them close again only after
two fresh decisions on each comparator. It then runs 8000 slots of seeded random traffic
on every input, with four fixed seeds. Every output is compared with the model 10 ns after each
clock edge and each input change, and rising edges of `drv_en`, `clk_a` and `clk_b` are counted
in between, so that a glitch is seen. Apart from the model, the bench checks at the pins that
`drv_en` rises only just after a rising clock edge, after two finished decisions on each
comparator clock with both test muxes off. The run starts from the unknown power-up state and
asserts reset, and every output that is unknown or floating after that counts in
`unknown_outputs`. The bench prints `failures` for both designs together. The kit's functional
models have zero-delay gates and unit-delay flops, so the bench says nothing about glitches or
metastability from real delays.

The `flow` bench (`python3 -m spirec.flow`) takes the synthesised netlist through the stock
OpenROAD flow scripts on sky130hd, in the run's own folder under `build/`. The flow uses two
Liberty corners, ss at 1.28 V and ff at 1.95 V (both at -40 C), with a 0.1 ns hold margin. The
2 MHz clock and a 5% derate are set in `flow/spirec_ctrl.sdc`. The flow reads a copy of the
netlist without the `vdd` and `vss` ports, because they carry no logic and a placed block is
supplied by its power grid. The bench prints the worst setup and hold slack at each corner after
extraction, and the detailed router's DRC and antenna violations. The routed block (50 x 50 um)
is not used in the macro, whose logic is simulated from our own netlist, and its GDS has had no
DRC or LVS of ours.

## CPU time

Each ngspice run uses one thread. The figures are user CPU time from `time`.

| run | CPU time | architecture's allocation |
|---|---|---|
| the whole `.ci/run` on a clean clone of commit 1563d7e, empty HOME, 8 cores (21.8 minutes of wall time) | 138.0 min (8218 s user, 57 s system) | at most 160 CPU-minutes |
| the same on commit fa889d0, with three long make targets sharing the machine (24.6 minutes) | 149.6 min (8909 s user, 65 s system) | at most 160 CPU-minutes |
| the same on commit 2f80fde (low-Vt latch supply), with a long make target and block benches sharing the machine (25.2 minutes) | 164.0 min (9765 s user, 75 s system), over | at most 160 CPU-minutes |
| the same on commit 7d2c966 (trip points in a near bracket), machine otherwise idle (22.3 minutes) | 154.1 min (9185 s user, 62 s system) | at most 160 CPU-minutes |
| the same on commit e725d03 (a garbled trim read no longer falls back), machine otherwise idle (22.6 minutes) | 159.3 min (9486 s user, 71 s system) | at most 160 CPU-minutes |
| the same on commit e77efa0 (model, logic bench, flow and their faults added; trim bench still with the neighbour codes), machine otherwise idle (29.4 minutes) | 206.5 min (12285 s user, 107 s system), over | at most 200 CPU-minutes |
| the same on commit 11268e1 (the trim bench without the neighbour codes), machine otherwise idle (28.0 minutes) | 196.9 min (11716 s user, 100 s system) | at most 200 CPU-minutes |
| the same on commit dbad00c (documents and comments only since 11268e1), machine otherwise idle (30.0 minutes) | 204.5 min (12160 s user, 109 s system), over | at most 200 CPU-minutes |
| the whole `.ci/run` on a clean clone of commit 411c1b9 (clock monitor, cheaper trim bench), empty HOME, pinned to six of eight cores with one long make target on another core, on the previous stage's machine | 420.4 min (25097 s user, 124 s system; 77 minutes of wall time), over | at most 200 CPU-minutes |
| the whole `.ci/run` on a clean clone of commit 24f1675 (comparator with its precharge equaliser, `trim` and `decide` clocked through a clkbuf_4, `decide` at three clock phases), empty HOME, pinned to six of eight cores with single runs on the other two for part of the time | 276.3 min (16469 s user, 111 s system; 54.6 minutes of wall time), over | at most 200 CPU-minutes |
| the same on commit bb9cb92 (the decision bench's sequence typed once), machine otherwise idle; every figure equal to the run of 24f1675 | 213.9 min (12728 s user, 105 s system; 42.5 minutes of wall time), over | at most 200 CPU-minutes |
| one `trim` sample at tt on the present comparator (40 samples, four at once beside block benches) | 1.24 min (49.4 CPU-minutes in all) | 1.0 |
| one `decide` run (search, bisection and three phases of the 17-step sequence), extracted core | 0.74 to 0.85 min | |
| the first 20 us of `eff` at tt, phase 0, with and without the clock monitor, on this stage's machine with three other runs | 147 s and 131 s (without: commit e8de2ee) | |
| one `trim` sample at tt on this stage's machine, before and after the cut (five samples each, two runs at once) | 2.75 and 1.66 min (Newton iterations 0.69 of before) | 1.0 |
| one `clkmon` run, ss_cold, on an idle core | 0.24 min (14.6 s) | |
| `make brownout`, 1 ms gap to the return of `active`, ss_cold, logic at gate level | 68 CPU-min without the monitor, 99 with it on a loaded machine | outside CI |
| one `eff` run, tt, phase 0, extracted core, on an idle core | 4.4 min | at most 6 |
| one `eff` run with the logic on transistors (`make eff-transistor`), extracted comparator | 12.9 min at tt, 43.5 min at ss_cold, 12.2 min at ff_hot | outside CI |
| one `startup` run, tt, extracted core | 2.9 min | at most 5 |
| one `trim` sample, tt, extracted core (two samples in 2.9 min, near bracket) | 1.47 min | 1.0 |
| one `idle` run, tt, extracted core | 1.6 min | `decide` and `idle` 8 in all |
| one `model` run (its own `eff` at phase 0, the block decks in their short mode, the noise estimate, the trim yield), inside the CI run of 11268e1 with 8 runs in parallel | about 7.8, 7.4 and 7.6 min at tt, ss_cold and ff_hot (wall time of each run, eight at once on eight cores) | at most 8 a corner |
| one `model_phases` run | 0.4 min a corner (about 25 s) | with the model's fault, at most 4 |
| one `logic` run (RTL and gate netlist) | 0.26 min (15.3 s user) | logic bench and flow 10 |
| one `flow` run | 2.06 min (108.6 s user, 15.1 s system) | logic bench and flow 10 |
| the logic fault (`make ctrl` and the logic bench on a patched copy) | 0.24 min | 2 |

The total does not hold reliably: two runs of the same checks took 196.9 and 204.5
CPU-minutes, and the clean-clone runs of 24f1675 and bb9cb92 took 276.3 (two cores beside it
busy part of the time) and 213.9 (machine otherwise idle), so the budget is not shown (pending
`ci_cpu_budget`). In that
run the run folders of `eff` spanned 168 minutes of wall time for 12 runs, `trim` 51 for 40
samples, `model` 34 and `startup` 19, with six runs at once on six cores. Runs of the same work vary by 5 to 8 CPU-minutes, and every run takes more CPU time when runs share the machine: inside the CI run a
plain `eff` took 6.6 to 14.9 minutes of wall time with eight runs at once, against 4.4 CPU-minutes
on an idle core. The trim sample (1.57 minutes on average in that run, 63 in all) is over its share of 1.0. The efficiency bench keeps
`trtol=1`, because with the default the comparators decide wrongly near the current's zero
crossing and the switches chatter. The time-step hints (`benches/step_hints.inc`) stay in
`startup` and `idle`, where the logic runs on transistors, because the kit flops race at a
coarse step even with junction areas (see the design notes).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, hand-written except `spirec_trim.spice` (written by `gen_trim.py`), `spirec_por.spice` (written by `gen_por.py`) and `spirec_clkmon.spice` (written by `gen_clkmon.py`); `spirec_core.spice` wires the analog blocks and `spirec.spice` adds the logic |
| layout/ | klayout.db script of the comparator core with its trim bank |
| rtl/ | control logic, synthesis script, the netlist wrapper and the junction-area rule for the kit cells |
| benches/ | ngspice decks; `eff`, `decide`, `startup`, `idle`, `clkmon` and `trim` are the sign-off benches; `blocks.toml` holds the block benches and the crossing corners; `ctrl_bench.sv` and `ctrl_model.sv` are the control logic's Icarus bench and reference model |
| spirec/ | trim procedure, bench measurements and the libngspice session |
| signoff/ | sign-off configurations (the macro, and the drawn comparator core), the locked limits and the pending list |
| flow/ | OpenROAD flow configuration, timing constraints and hooks of the control logic |
| tests/ | pytest, test cases and the planted faults |
| doc/ | the datasheet, design notes, the design review, the plots (drawn by make targets from `doc/plots/` and `spirec/model_plots.py`) and a picture of the drawn core |
