# Spirec

Spirec is a full-wave active rectifier hard macro on SKY130 (sky130A, 1.8 V devices) for a
microcontroller's energy-harvester input. A floating AC source of 1.7 to 1.9 V peak charges a
storage rail of 1.5 to 1.8 V, which also supplies the macro. A cross-coupled NMOS
negative-voltage converter clamps the lower terminal to ground, and the higher terminal reaches
the rail through a PMOS active diode. Each PMOS is switched by an SR latch that a clocked,
trimmed comparator sets and resets at 2 MHz, so the threshold drop of a diode-connected
rectifier is gone and no bias current flows between clock edges. A start-up detector keeps the
switches open (the PMOS then works as a diode) until the rail is up.

Every block is a SPICE subcircuit on the kit, hand-written or, for the trim bank and the
detector's long stacks, typed out by a short script beside it. The control logic is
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
 clk, rst_n, test_en, test_sel ------------------------> ctrl --> clk_a, clk_b, cmp_out, active
```

## Results

These figures come from the sign-off run of `.ci/run` on a clean clone of commit e725d03 (the run on 7d2c966 gave the same); the
circuits and benches of the rows have not changed since. The limits are the specification's. "Schematic and extracted core" means the whole
macro on the schematic with the comparators' extracted netlist in place of their schematic.
The control logic runs at gate level (Icarus inside ngspice, with kit cells on transistors on
each side of every bridge) in `eff`, and as the kit cells' transistors in every other bench.

| figure | limit | tt | ss_cold | ff_hot | view |
|---|---|---|---|---|---|
| power conversion efficiency, worst of four clock phases | at least 75 % | 97.54 % | 97.47 % | 95.81 % | schematic and extracted core |
| voltage conversion efficiency, worst phase | at least 0.88 | 0.927 | 0.936 | 0.920 | schematic and extracted core |
| reverse charge per input cycle, worst cycle and phase | at most 4 % | 0.43 % | 0.79 % | 0.39 % | schematic and extracted core |
| switch pulses over two input cycles, every phase | exactly 4 | 4 | 4 | 4 | schematic and extracted core |
| offset after trim, worse comparator, worst of 40 mismatch samples | at most 3 mV | 1.49 mV | not set | not set | test path, extracted core |
| trim reach from mid-code, least direction and sample | at least 40 mV | 40.8 mV | not set | not set | test path, extracted core |
| untrimmed offset, comparator A, sigma of 40 samples | reported | 7.45 mV | not set | not set | test path, extracted core |
| wrong decisions in the step sequence | 0 | 0 | 0 | 0 | extracted core (`spirec_cmp` configuration) and its copy in the macro's configuration |
| input cycles from an empty 10 nF store to `active` | at most 3 | 0.22 | 0.27 | 0.18 | schematic and extracted core |
| idle power, input idle, 1.8 V rail, clock running | at most 20 uW | 11.0 uW | not set | not set | schematic and extracted core |

The table is left in `build/signoff/spirec/spec/table.md`. `signoff run signoff/spirec.toml`
ends `SIGNOFF OPEN`, because the rows of the model, the logic bench and the flow are not built
yet and stand on the pending list. `signoff run signoff/spirec_cmp.toml` ends `SIGNOFF PASS`:
the drawn comparator core has no DRC error (the kit's KLayout deck and Magic's full rules), LVS
matches (142 devices, 12 ports), its area is 5388 um2 (78.8 x 68.3 um), and the planted layout
fault (a trim unit on the wrong code bit) is caught by LVS. In that configuration the decision
bench's test mux and active diode are read as schematic fixtures around the drawn comparator.
The idle figure includes the microcontroller's pin buffers, which the bench supplies from the
rail.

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
on the extracted comparator ran before its latch supply became low-Vt and its fixed load 9.45 um
squares, with the start-up detector of that time, and have not been rerun since.

| target | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| `make r4` | latch dips on +1, +1, +0.2 mV decisions from a set latch (extracted comparator) | 0 | 0 | 0 |
| `make trim-corners` | offset after trim, worst of 10 samples (limit 3 mV), extracted comparator | | 1.96 mV | 1.32 mV |
| `make trim-corners` | trim reach, least of 10 samples (limit 40 mV, held at tt), extracted comparator | | 52.7 mV | **35.4 mV** |
| `make trim-corners` | untrimmed offset of comparator A, sigma of 10 samples, extracted comparator | | 9.05 mV | 7.71 mV |
| `make trim-macro` | code found through the macro's pins, nominal, A and B | 16 and 16 (extracted) | | 16 and 16 |
| `make trim-macro` | trim reach through the macro's pins, nominal | 40.5 mV (extracted) | | 40.8 mV |
| `make test-exit` | peak switch current at test-mode exit, 5 exit points (under 20 mA); ss_cold and ff_hot on the extracted comparator | 14.4 mA | 8.84 mA | 19.93 mA |
| `make test-exit` | switch closures on a stale latch | 0 | 0 | 0 |
| `make clock-stop` | gate A below the rail 2 us after a stopped clock, low and high | | 1.59 V (fails) | 1.66 V (fails) |
| `make brownout` | `active` back within 3 cycles of the restore, load gated | | no (fails) | |
| `make brownout-ungated` | the same, load not gated (listed miss) | | no (fails) | |

Block benches, outside CI. Each figure comes from `signoff sim benches/blocks.toml BENCH
--corner C`. The comparator rows are on its extracted netlist. The switch, latch and driver rows
were run on the first cut, and those cells have not changed since. `make blocks` runs every
block bench at tt.

| block figure | bench | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| PMOS switch on-resistance | switch_ron | 3.37 ohm | 4.94 ohm | 3.11 ohm | 3 to 5 ohm at tt, at most 6 at ss_cold |
| NMOS switch on-resistance | switch_ron | 1.05 ohm | 1.21 ohm | 1.22 ohm | at most 1.5 ohm at ss_cold |
| comparator LSB at 1.6 V common mode, extracted | cmp_lsb | 2.849 mV | 2.878 mV | 2.413 mV | 2.75 to 2.9 mV at tt |
| comparator reach from code 16, extracted | cmp_lsb | 42.6 mV | 43.0 mV | **36.1 mV** | at least 41 mV at tt |
| decision delay at 1 mV / 800 mV, extracted | cmp_delay | 1.91 / 1.20 ns | 2.99 / 1.77 ns | 1.71 / 1.08 ns | at most 10 / 3 ns at ss_cold |
| comparator energy, idle / balanced decision, extracted | cmp_delay | **2.10 / 3.81 pJ** | 1.53 / 2.83 pJ | **2.12 / 3.77 pJ** | at most 2.0 / 3.5 pJ at 1.8 V |
| comparator lowest working rail, extracted | cmp_delay --at vrail | 0.74 V | 0.91 V | 0.55 V | V_off less 0.05 V |
| comparator input-referred noise, an estimate (.noise of the frozen preamp plus the latch's kT/C), extracted | cmp_noise | 0.589 mV | 0.464 mV | **0.755 mV** | at most 0.7 mV rms |
| switch turn-off after the decision | adiode_turnoff | 0.78 ns | 1.39 ns | 0.80 ns | at most 30 ns at ss_cold |
| latch dips on +1, +1, +0.2 mV decisions | adiode_r4 | 0 | 0 | 0 | none |
| test mux on-resistance, worst over the input range | tmux | 274 ohm | 1393 ohm | 247 ohm | at most 2 kOhm |
| test mux off leakage, inputs at 0 V and the rail | tmux | 0.37 nA | 0.002 nA | 91.4 nA | at most 100 nA at ff_hot |
| start-up detector V_on / V_off, 0.2 V/ms ramp | por | 1.000 / 0.889 V | 1.069 / 0.964 V | 0.871 / 0.743 V | V_on at most 1.072 V at ss_cold, V_off at least the comparator's rail plus 0.05 V (met at nominal; 2 of 8 mismatch samples at ss_cold meet both) |
| start-up detector hysteresis, 0.2 V/ms ramp | por | 0.110 V | 0.105 V | 0.128 V | at least 0.1 V |
| start-up detector V_on / V_off, 36 mV/us ramp | por | 0.937 / 0.936 V | 1.014 / 0.983 V | 0.813 / 0.860 V | |
| start-up detector current at 1.8 V | por_iq | 0.074 uA | 0.075 uA | 0.166 uA | at most 0.5 uA |

The crossings of the specification's ranges were run once with `make crossings` (every block
bench at each extra corner of `benches/blocks.toml`), on the schematic, before the comparator
was drawn, with the start-up detector and the comparator's standard-Vt latch supply of that
time. Only the detector's thresholds at ss_hot and ff_cold were run again on the present
detector (`por`); the other figures have not been rerun. Misses are in bold and stand on the
pending list.

| block figure | budget | ss, 85 C, 1.5 V rail | ff, -20 C | ff, 85 C, 1.7 V peak, 1.5 V rail | ss, -20 C, res and cap low | ff, 85 C, res and cap high |
|---|---|---|---|---|---|---|
| PMOS switch on-resistance | at most 6 ohm | 4.75 ohm | 3.00 ohm | 3.84 ohm | 4.94 ohm | 3.11 ohm |
| NMOS switch on-resistance | at most 1.5 ohm | **1.61 ohm** | 0.64 ohm | 1.40 ohm | 1.21 ohm | 1.22 ohm |
| comparator LSB | | 3.79 mV | 2.79 mV | 2.76 mV | 2.48 mV | 4.21 mV |
| trim reach from code 16 | at least 40 mV | 56.9 mV | 41.9 mV | 41.5 mV | **37.4 mV** | 63.0 mV |
| decision delay, 1 mV / 800 mV | at most 10 / 3 ns | 3.51 / 2.40 ns | 1.62 / 1.10 ns | 2.42 / 1.75 ns | 2.94 / 1.93 ns | 2.34 / 1.61 ns |
| comparator energy, idle / balanced | at most 2.0 / 3.5 pJ | 1.31 / 2.64 pJ | 1.50 / 3.03 pJ | 1.06 / 2.20 pJ | 1.03 / 2.04 pJ | 1.94 / **4.00 pJ** |
| switch turn-off | at most 30 ns | 1.32 ns | 0.62 ns | 0.99 ns | 1.39 ns | 0.80 ns |
| latch dips on the R4 sequence | none | 0 | 0 | 0 | 0 | 0 |
| test mux on-resistance, worst | at most 2 kOhm | 694 ohm | 222 ohm | 410 ohm | 1393 ohm | 247 ohm |
| test mux off leakage | at most 100 nA | 1.96 nA | 0.091 nA | 84.0 nA | 0.002 nA | 91.4 nA |
| detector V_on / V_off, 0.2 V/ms | | 0.876 / 0.744 V | 1.113 / 1.013 V | not rerun | not rerun | not rerun |
| detector hysteresis | at least 0.1 V | 0.132 V | 0.100 V | not rerun | not rerun | not rerun |
| detector current at 1.8 V | at most 0.5 uA | not rerun | not rerun | not rerun | not rerun | not rerun |
| logic: drv_en rise, clock pulses | 4.0 us, 8 and 8 | 4.002 us, 8 / 8 | 4.002 us, 8 / 8 | 4.002 us, 8 / 8 | 4.003 us, 8 / 8 | 4.002 us, 8 / 8 |
| passive rail after two input cycles | | 1.364 V | 1.448 V | 1.407 V | 1.172 V | 1.585 V |

## Comparator core layout

![comparator core](doc/spirec_cmp_layout.png)

The input pair and the clocked feet are placed common-centroid (ABBA), the latch pairs are
mirrored about the axis, and the 62 trim units sit in an 8 x 8 array with a ring of dummies,
each bottom-plate switch beside its unit, between the fixed MIM loads of the two preamp nodes
(two 9.45 um squares a node).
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
- `clk` runs whenever `rail_ok` is high, `rst_n` is high and `test_en` is low. A clock that stops
  while a switch is closed leaves its latch set, and reverse current then drains the store.
  A missing-clock monitor is planned and not built. In test mode the clock may stop, because
  raw `test_en` opens both switches without waiting for a clock edge.
- `rst_n` is held low for the first clock cycles after the microcontroller starts, so that
  `active` rises only over fresh comparator decisions.
- In test mode `inp` and `inn` must stay within the rail, because an input above it turns an
  off mux switch on. At ff_hot on a 1.8 V rail that switch passes 100 nA, the leakage budget,
  3 mV above the rail and 1 uA at 96 mV (165 and 247 mV at tt, 309 and 383 mV at ss_cold on a
  1.5 V rail). An input at 2.0 V draws 8.1 uA at ff_hot, 0.28 uA at tt and 15.9 uA at ss_cold
  (`tmux` bench, schematic).
- The clock and reset source runs from the same rail and must give valid `clk` and `rst_n`
  levels from a rail of 1.0 V. The detector enables the comparators near 1.1 V at ss_cold,
  while a microcontroller may need 1.5 V to start, and the passive rail alone never gets
  there. That source's own current counts in the 20 uA allowed while `active` is low. The
  whole-macro benches drive every pin through a kit buffer supplied from `vout` and hold the
  pins low until `vout` passes 1.0 V.

## Trim

`spirec/trim.py` is the production trim procedure. With `test_en` high, the tester holds
`pad_p` and `pad_n` at 1.6 V common mode with a differential of half an LSB and runs a 5-step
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

## Control logic bench and flow

The `logic` bench (`python3 -m spirec.logic_bench`) runs the RTL and the synthesised gate netlist
of `spirec_ctrl` in Icarus, with the kit's functional cell models, against a reference model
written from the intended behaviour (`benches/ctrl_model.sv`). The testbench
(`benches/ctrl_bench.sv`) works on a grid of 25 ns slots, 20 to a clock period. It raises and
drops `test_en` at every phase in pulses of 1 to 130 slots, and toggles `test_sel` at every phase
both in and out of test mode. It drops `rst_n` and `rail_ok` at every phase, and stops the clock
high and low during a test request and a reset. It then runs 8000 slots of seeded random traffic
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
| one `eff` run, tt, phase 0, extracted core, on an idle core | 4.4 min | at most 6 |
| one `eff` run with the logic on transistors (`make eff-transistor`), extracted comparator | 12.9 min at tt, 43.5 min at ss_cold, 12.2 min at ff_hot | outside CI |
| one `startup` run, tt, extracted core | 2.9 min | at most 5 |
| one `trim` sample, tt, extracted core (two samples in 2.9 min, near bracket) | 1.47 min | 1.0 |
| one `idle` run, tt, extracted core | 1.6 min | `decide` and `idle` 8 in all |

The trim sample is over its share, and the total holds with little margin: two runs of the same
work on an otherwise idle machine took 154.1 and 159.3 CPU-minutes, and one with other jobs
sharing the machine took 164.0. The efficiency bench keeps
`trtol=1`, because with the default the comparators decide wrongly near the current's zero
crossing and the switches chatter. The time-step hints (`benches/step_hints.inc`) stay in
`startup` and `idle`, where the logic runs on transistors, because the kit flops race at a
coarse step even with junction areas (see the design notes).

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one subcircuit a block, hand-written except `spirec_trim.spice` (written by `gen_trim.py`) and `spirec_por.spice` (written by `gen_por.py`); `spirec_core.spice` wires the analog blocks and `spirec.spice` adds the logic |
| layout/ | klayout.db script of the comparator core with its trim bank |
| rtl/ | control logic, synthesis script, the netlist wrapper and the junction-area rule for the kit cells |
| benches/ | ngspice decks; `eff`, `decide`, `startup`, `idle` and `trim` are the sign-off benches; `blocks.toml` holds the block benches and the crossing corners; `ctrl_bench.sv` and `ctrl_model.sv` are the control logic's Icarus bench and reference model |
| spirec/ | trim procedure, bench measurements and the libngspice session |
| signoff/ | sign-off configurations (the macro, and the drawn comparator core), the locked limits and the pending list |
| flow/ | OpenROAD flow configuration, timing constraints and hooks of the control logic |
| tests/ | pytest, test cases and the planted faults |
| doc/ | design notes, the design review and a picture of the drawn core |
