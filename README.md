# Spirec

Spirec is a full-wave active rectifier hard macro on SKY130 (sky130A, 1.8 V devices) for a
microcontroller's energy-harvester input. A floating AC source of 1.7 to 1.9 V peak charges a
storage rail of 1.5 to 1.8 V, which also supplies the macro. A cross-coupled NMOS
negative-voltage converter clamps the lower terminal to ground, and the higher terminal reaches
the rail through a PMOS active diode. Each PMOS is switched by an SR latch that a clocked,
trimmed comparator sets and resets at 2 MHz, so the threshold drop of a diode-connected
rectifier is gone and no bias current flows between clock edges. A start-up detector keeps the
switches open (the PMOS then works as a diode) until the rail is up.

This is the first transistor-level cut. Every block is a hand-written SPICE subcircuit on the
kit, except the control logic, which is SystemVerilog synthesised onto the kit's standard cells
and simulated as their transistors. Nothing is drawn yet, so every figure below comes from the
schematic with estimated wire loads.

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

Figures from the runs named in each row, on the schematic, typical corner unless the condition
says otherwise. The limits are the specification's. `signoff/pending` lists every row that is
not met or not built yet, and CI prints it.

| figure | limit | tt | ss_cold | ff_hot | run |
|---|---|---|---|---|---|
| power conversion efficiency, worst of four clock phases | at least 75 % | 97.57 % | 97.50 % | 95.84 % | `signoff sim signoff/spirec.toml eff --corner C`, schematic |
| voltage conversion efficiency, worst phase | at least 0.88 | 0.927 | 0.936 | 0.920 | same runs |
| reverse charge per input cycle, worst cycle and phase | at most 4 % | 0.42 % | 0.64 % | 0.39 % | same runs |
| switch pulses over two input cycles, every phase | exactly 4 | 4 | 4 | 4 | same runs |
| offset after trim, worse comparator, worst of 40 mismatch samples | at most 3 mV | 1.79 mV | not run | not run | `signoff run signoff/spirec.toml` in `.ci/run` on a clean clone, schematic |
| trim reach from mid-code, least direction and sample | at least 40 mV | 48.2 mV | not run | not run | same run |
| untrimmed offset, comparator A, sigma of 40 samples | reported | 6.27 mV | not run | not run | same run |
| wrong decisions in the step sequence | 0 | 0 | 0 | 0 | `signoff sim signoff/spirec.toml decide --corner C`, schematic |
| input cycles from an empty 10 nF store to `active` | at most 3 | 0.21 | 0.28 | 0.17 | `signoff sim signoff/spirec.toml startup --corner C`, schematic |
| idle power, input idle, 1.8 V rail, clock running | at most 20 uW | 9.40 uW | not set | not set | `signoff sim signoff/spirec.toml idle --corner tt`, schematic |

The sign-off run in CI repeats every row above at its corners, with the same figures, and
takes the 40 mismatch samples of the trim at tt. Its table is left in
`build/signoff/spirec/spec/table.md`. It ends `SIGNOFF OPEN`, because the rows of the model,
the logic bench and the flow are not built yet and stand on the pending list.

Block benches, outside CI, on the schematic. Each figure comes from
`signoff sim benches/blocks.toml BENCH --corner C`, run once at each corner on this checkout
(`make blocks` runs them all at tt).

| block figure | bench | tt | ss_cold | ff_hot | budget |
|---|---|---|---|---|---|
| PMOS switch on-resistance | switch_ron | 3.37 ohm | 4.94 ohm | 3.11 ohm | 3 to 5 ohm at tt, at most 6 at ss_cold |
| NMOS switch on-resistance | switch_ron | 1.05 ohm | 1.21 ohm | 1.22 ohm | at most 1.5 ohm at ss_cold |
| comparator LSB at 1.6 V common mode | cmp_lsb | 3.373 mV | 3.626 mV | 2.904 mV | 3.3 to 3.4 mV at tt |
| comparator reach from code 16 | cmp_lsb | 50.7 mV | 54.7 mV | 43.5 mV | at least 41 mV after extraction |
| decision delay at 1 mV / 800 mV | cmp_delay | 2.16 / 1.46 ns | 3.43 / 2.25 ns | 1.92 / 1.32 ns | at most 10 / 3 ns at ss_cold |
| comparator energy, idle / balanced decision | cmp_delay | 1.69 / 3.42 pJ | 1.29 / 2.58 pJ | 1.56 / 3.23 pJ | at most 2.0 / 3.5 pJ at 1.8 V |
| switch turn-off after the decision | adiode_turnoff | 0.78 ns | 1.39 ns | 0.80 ns | at most 30 ns at ss_cold |
| latch dips on +1, +1, +0.2 mV decisions | adiode_r4 | 0 | 0 | 0 | none |
| test mux on-resistance, worst over the input range | tmux | 274 ohm | 1393 ohm | 247 ohm | at most 2 kOhm |
| test mux off leakage, inputs at 0 V and the rail | tmux | 0.37 nA | 0.002 nA | 91 nA | at most 1 nA (not met at ff_hot) |
| start-up detector V_on / V_off, 0.2 V/ms ramp | por | 0.934 / 0.906 V | 1.078 / 1.053 V | 0.760 / 0.727 V | hysteresis at least 0.1 V (not met) |
| start-up detector V_on / V_off, 36 mV/us ramp | por | 0.951 / 0.765 V | 1.111 / 0.905 V | 0.737 / 0.635 V | |
| start-up detector current at 1.8 V | por_iq | 0.29 uA | 0.30 uA | 0.28 uA | at most 0.5 uA |

## Getting started

The tools are those of the chip machine image: ngspice 45 with libngspice, Yosys with the kit's
sky130_fd_sc_hd cells, Icarus Verilog, Python 3.11 with NumPy and pytest, and `signoff`, the
project's sign-off command. `signoff` is needed to run anything here. Its last line is the
verdict, and only `SIGNOFF PASS` means signed off (`SIGNOFF OPEN` means that everything that
failed is on the pending list).

Run the main job, the efficiency bench at the typical corner:

    make eff-tt

Pass the tests (build, pytest, then the whole sign-off run; this is what CI calls):

    make ci

`.ci/run` installs what the project uses and then runs `make ci`.

## Ports

| port | direction | function |
|---|---|---|
| inp, inn | analog | harvester terminals, floating, each swings about -0.05 to 1.9 V |
| vout | supply out | storage rail and the macro's own supply |
| vss | ground | substrate and ground |
| clk | in | 2 MHz, 1.8 V swing, any phase to the input |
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
  rising threshold of 1.08 V, so a loaded rail in reset could never reach active mode.
- `clk` runs whenever `rail_ok` is high, `rst_n` is high and `test_en` is low. A clock that stops
  while a switch is closed leaves its latch set, and reverse current then drains the store.
  A missing-clock monitor is planned and not built. In test mode the clock may stop, because
  raw `test_en` opens both switches without waiting for a clock edge.
- `rst_n` is held low for the first clock cycles after the microcontroller starts, so that
  `active` rises only over fresh comparator decisions.
- The clock and reset source runs from the same rail and must give valid `clk` and `rst_n`
  levels from a rail of 1.0 V. The detector enables the comparators near 1.1 V at ss_cold,
  while a microcontroller may need 1.5 V to start, and the passive rail alone never gets
  there. That source's own current counts in the 20 uA allowed while `active` is low. The
  whole-macro benches drive every pin through a kit buffer supplied from `vout` and hold the
  pins low until `vout` passes 1.0 V.

## Trim

`spirec/trim.py` is the production trim procedure. With `test_en` high, the tester holds
`pad_p` and `pad_n` at 1.6 V common mode with a differential of half an LSB and runs a 5-step
binary search over the code, MSB first, reading the comparator three times at each step and
taking the majority. The half-LSB differential makes the search stop at the code nearest to
zero offset rather than the one below. The first read after every code change is discarded
(see `doc/design_notes.md`). In operation each comparator runs at its operating code, the
trimmed code plus one step toward early turn-off (`spirec.trim.operating_code`). A part trimmed
at 31 has no such step, so it keeps 31 and is flagged for rejection, because adding one in five
bits would wrap to 0 and turn the switch off some 30 LSB late.

## CPU time

Each ngspice run uses one thread. The figures are user CPU time from `time`, with the runs of a
command sharing an 8-core machine.

| run | CPU time | per run | architecture's budget |
|---|---|---|---|
| `eff`, tt, four clock phases | 69.6 min | 17.4 min | 3 min |
| `eff`, ss_cold, four clock phases | 66.6 min | 16.6 min | 3 min |
| `eff`, ff_hot, four clock phases | 65.2 min | 16.3 min | 3 min |
| `trim`, tt, two mismatch samples, one after the other | 2.3 min | 1.15 min a sample | 1.5 min |
| `startup`, tt and ss_cold | 40.6 min | 20.3 min | |
| `startup`, ff_hot | 17.7 min | 17.7 min | |
| `idle`, tt | 2.0 min | 2.0 min | |

The whole sign-off run took 314 CPU-minutes and 50 minutes on 8 cores (`.ci/run` on a clean
clone), well over the budget of 180 CPU-minutes.
This is on the pending list (`ci_cpu_budget`). The efficiency bench needs `trtol=1`, because
with the default the comparators decide wrongly near the current's zero crossing and the
switches chatter.

## Layout of the repository

| folder | contents |
|---|---|
| cells/ | one hand-written subcircuit a block; `spirec_trim.spice` is written by `gen_trim.py` |
| rtl/ | control logic, synthesis script and the netlist wrapper |
| benches/ | ngspice decks; `eff`, `decide`, `startup`, `idle` and `trim` are the sign-off benches |
| spirec/ | trim procedure, bench measurements and the libngspice session |
| signoff/ | sign-off configuration, the locked limits and the pending list |
| tests/ | pytest, the control logic's Icarus testbench, test cases and the planted fault |
| doc/ | design notes and the design review |
