# Spirec datasheet

Spirec is a full-wave active rectifier hard macro for an energy harvester on SKY130 (sky130A,
1.8 V devices). A floating AC source of 1.7 to 1.9 V peak charges a storage rail of 1.5 to
1.8 V, and the macro runs from that rail. A cross-coupled NMOS pair clamps the lower input
terminal to ground, and a PMOS switch connects the higher terminal to the rail. Each PMOS is
driven by an SR latch that a clocked comparator sets and resets on every rising edge of a 2 MHz clock,
so the switch conducts only while the terminal is above the rail and no bias current flows
between edges. Each comparator has a 5-bit offset trim that the production test sets through a
test mux. Until the rail is up, a start-up detector keeps the switches open and the PMOS
devices rectify as diodes. When the clock stops, a missing-clock monitor opens both switches
within about a microsecond, so the clock may stop at any time.

Every figure below comes from simulation. None comes from silicon. Each one names the run that
made it and the view it was taken on:

- **schematic and extracted core**: the whole macro on its hand-written schematic with
  estimated wire loads, with the comparators' extracted netlist (C-only) in place of their
  schematic;
- **extracted core**: the drawn comparator with its trim bank alone, C-only extraction;
- **schematic**: a block on its schematic;
- **model**: the Python model of the rectifier (`spirec/model.py`), with parameters from block
  benches at the same corner;
- **logic**: the control logic in Icarus on the kit's functional cell models, or through the
  OpenROAD flow.

The corners are tt (27 C, 1.8 V peak, 1.8 V rail), ss_cold (ss, -20 C, 1.7 V peak, 1.5 V rail,
resistors and capacitors high) and ff_hot (ff, 85 C, 1.9 V peak, 1.8 V rail, resistors and
capacitors low).

## Pins

| pin | direction | function |
|---|---|---|
| inp, inn | analog | harvester terminals, floating, each swings about -0.05 V to the input peak |
| vout | supply | storage rail and the macro's own supply |
| vss | ground | ground and substrate |
| clk | input | 2 MHz clock, rail swing, any phase to the input; may stop high or low |
| rst_n | input | active-low reset, combined with `rail_ok` |
| ta0..ta4, tb0..tb4 | input | trim codes of comparators A and B, offset binary (16 is balanced), static |
| test_en | input | test mode: both switches open, the pads are routed to one comparator |
| test_sel | input | comparator under test (0 = A, 1 = B) |
| pad_p, pad_n | analog | test pads, isolated outside test mode |
| cmp_out | output | decision of the selected comparator, registered on the falling clock edge |
| rail_ok | output | start-up detector, 1 = the rail is high enough for active mode |
| active | output | the switch drivers' enable, 1 = active rectification |

## Operating conditions

| parameter | min | typ | max | unit |
|---|---|---|---|---|
| input peak, floating sine | 1.7 | 1.8 | 1.9 | V |
| input frequency (20 kHz on transistors; the model's sweep over 5 to 100 kHz puts the reverse charge over 4 % above about 30 kHz) | 5 | 20 | 30 | kHz |
| storage rail | 1.5 | | 1.8 | V |
| load current from the rail while `active` is high | | | 1 | mA |
| storage capacitor | | 1 | | uF |
| clock frequency | | 2 | | MHz |
| ambient temperature | -20 | 27 | 85 | C |

## Interface conditions

The macro relies on its user for the following. Each one comes from a failure found in
simulation (see the design review).

- The load on the rail stays under 20 uA whenever `active` is low, which includes reset, test
  mode and the start-up before `rail_ok`. Under the full load a passive rail at ss_cold settles
  near 0.98 V (hand estimate), below the detector's rising threshold, so the macro would never
  leave passive mode.
- The clock and reset source runs from the same rail and gives valid `clk` and `rst_n` levels
  from a rail of 1.0 V. Its own current counts in the 20 uA above.
- While `clk` runs, neither of its phases lasts longer than 400 ns. The clock may stop high or
  low at any time: the monitor then drops `active` within 2 us of the last edge (0.71 to 0.99 us
  at the three corners, `clkmon`), and `active` rises again after two fresh decisions on each
  comparator once the clock is back. A stop inside a switch's on-window costs the reverse charge
  of that time (`make clock-stop`: both gates back at the rail 0.74 us after the last edge, and
  2 to 10 mV of a 1 uF rail under a 1.6 kOhm load in the 15 us after the stop).
- In test mode `inp`, `inn` and the pads stay within the rail. An input above it turns an off mux switch
  on (100 nA at 3 mV above a 1.8 V rail at ff_hot).
- `rst_n` is held low for the first clock cycles after the clock starts, so that `active`
  rises only over fresh comparator decisions.

## Results

Typical is tt; min and max are taken over tt, ss_cold and ff_hot (and over the four clock
phases where the bench has them). Unless a row names a block bench or a make target, the rows
come from the sign-off run of `.ci/run` on a clean clone of commit 24f1675, with the clock
monitor in the macro and the comparator with its precharge equaliser.

| parameter | condition | min | typ | max | limit | view, run |
|---|---|---|---|---|---|---|
| power conversion efficiency | 20 kHz, 1.6 kOhm, 1 uF from 1.58 V, four clock phases | 95.87 % | 97.61 % | 97.62 % | at least 75 % | schematic and extracted core, `eff` |
| voltage conversion efficiency (mean rail over peak) | same | 0.921 | 0.928 | 0.937 | at least 0.88 | schematic and extracted core, `eff` |
| reverse charge per input cycle | same | 0.02 % | 0.48 % (worst phase) | 0.85 % | at most 4 % | schematic and extracted core, `eff` |
| switch pulses over two input cycles | same | 4 | 4 | 4 | exactly 4 | schematic and extracted core, `eff` |
| cycles from an empty 10 nF store to `active` | unloaded, clock running | 0.20 | 0.24 | 0.28 | at most 3 | schematic and extracted core, `startup` |
| idle power | input idle, 1.8 V rail, clock running | | 11.3 uW (0.37 uW of it the clock monitor, by its bench) | | at most 20 uW at tt | schematic and extracted core, `idle` |
| offset after trim | 40 mismatch samples at tt, worse comparator | 0.31 mV | | 1.55 mV | at most 3 mV | test path with extracted core, `trim` |
| trim reach from mid-code | 40 samples at tt, least direction | 41.3 mV | | 41.8 mV | at least 40 mV | test path with extracted core, `trim` |
| untrimmed offset, sigma | 40 samples at tt, comparator A | | 6.62 mV | | reported | test path with extracted core, `trim` |
| wrong decisions, +-800 mV and +-1 mV steps | 1.6 V common mode, code found at tt, every ordered pair of levels, steps 9 ns before and 10 and 125 ns after the falling clock edge | 0 | 0 | 0 | 0 | extracted core, `decide` |
| comparator decision delay, 1 mV / 800 mV | 1.6 V common mode | 1.64 / 1.05 ns | 1.83 / 1.15 ns | 2.86 / 1.73 ns | at most 10 / 3 ns (budget) | extracted core, `cmp_delay` in the `model` bench |
| comparator input-referred noise (estimate) | .noise of the frozen preamp plus latch kT/C | 0.462 mV | 0.583 mV | **0.743 mV** | at most 0.7 mV (budget) | extracted core, `cmp_noise` in the `model` bench |
| comparator energy, idle / balanced decision | 1.8 V (1.5 V at ss_cold) | 1.49 / 2.70 pJ | **2.03 / 3.61 pJ** | **2.06 / 3.61 pJ** | at most 2.0 / 3.5 pJ (budget) | extracted core, `cmp_delay` block bench (README) |
| PMOS switch on-resistance | 1 mA | 3.11 ohm | 3.37 ohm | 4.94 ohm | 3 to 6 ohm (budget) | schematic, `switch_ron` in the `model` bench |
| NMOS clamp on-resistance | 1 mA | 0.88 ohm | 0.88 ohm | 1.01 ohm | at most 1.5 ohm (budget) | schematic, `switch_ron` in the `model` bench |
| start-up detector V_on / V_off | 0.2 V/ms ramp | 0.871 / 0.743 V | 1.000 / 0.889 V | 1.069 / 0.964 V | | schematic, `por` block bench (README) |
| clock monitor: `active` low after the last clock edge | clock stopped high or low, 1.9 V rail and the corner's lowest rail (0.743 to 0.964 V) | 0.71 us | 0.93 us | 0.99 us | at most 2 us (own row) | schematic, `make clkmon` |
| clock monitor: false trips | running clock of 250 and 400 ns phases, same rails | 0 | 0 | 0 | none (own row) | schematic, `make clkmon` |
| clock monitor current | 1.8 V, 2 MHz clock | 0.196 uA | 0.207 uA | 0.246 uA | | schematic, `make clkmon` |
| model PCE less transistors' PCE | phase 0 | 0.081 pp | 0.081 pp | 0.152 pp | at most 3 pp | model against schematic and extracted core, `model` |
| model PCE, worst of 20 clock phases | as `eff` | 96.00 % | 97.68 % | 97.68 % | at least 75 % (own row) | model, `model_phases` |
| model reverse charge, worst of 20 clock phases | as `eff` | 0.64 % | 0.64 % | 0.94 % | at most 4 % (own row) | model, `model_phases` |
| macros trimmed within 1.5 mV | tt, sigma 10 mV, 10 000 macros, the bank's unit mismatch as simulated | | 99.13 % | | at least 99 % (stretch) | model, `model` |
| control logic failures against its model, unknown outputs after reset | RTL and gate netlist | | 0, 0 | | 0 | logic, Icarus, `logic` |
| control logic worst setup / hold slack | ss 1.28 V and ff 1.95 V Liberty, -40 C, 5% derate | 0.200 ns (hold, ff) | | 98.71 ns (setup, ff) | at least 0 | logic, OpenROAD flow, `flow` |
| control logic route violations | after detailed route | | 0 | | 0 | logic, OpenROAD flow, `flow` |
| comparator core area | drawn with its trim bank | | 5292 um2 (77.4 x 68.3 um) | | | extracted core, `spirec_cmp` configuration |

Figures in bold miss an architecture budget; they are not rows of the specification and are
listed as open items in the project. The slack at the slow corner is 87.96 ns (setup) and
1.971 ns (hold).

## Trim procedure

The trim is done once in production with `spirec/trim.py`, comparator by comparator. The tester
raises `test_en`, selects the comparator with `test_sel`, and holds `pad_p` and `pad_n` at
1.6 V common mode (0.1 V under the rail when the rail is below 1.7 V) with a differential of
half an LSB (1.43 mV). It then runs a binary search
over the 5-bit code, MSB first. After each code change the first decision is discarded. At each
step the tester reads `cmp_out` six times; six equal reads decide the bit, and a split opening
is read on, one read a clock cycle, until one side leads by 12 reads or holds 65 of 128 (a
64-64 tie clears the bit). The half-LSB differential makes the search stop at the code nearest
to zero offset. In operation each comparator is programmed with its operating code, the
trimmed code plus one, which puts its threshold one LSB (plus or minus half an LSB) on the early
turn-off side. A part trimmed at code 31 has no operating code above it and is rejected.
Production trims on a rail of 1.7 V or more, where the pads sit at 1.6 V as in the offset
figures below; on a lower rail the pads sit 0.1 V under it and the reach falls (35.7 mV least
of 10 samples at ss_cold, `make trim-corners`).

| trim figure | value | source |
|---|---|---|
| LSB at 1.6 V common mode, tt / ss_cold / ff_hot | 2.857 / 2.933 / 2.410 mV | extracted core, clock through a clkbuf_4, `cmp_lsb` |
| reach from mid-code, tt / ss_cold / ff_hot | 42.6 / 43.7 / 36.0 mV | extracted core, same runs |
| macros with both comparators within 1.5 mV after trim, tt | 99.14 % (sigma 10 mV) with the bank's unit mismatch as simulated (0.41 % a unit), 99.17 % without it, standard error 0.09 points; 96.78 % with the 2.87 % a unit of the kit's other model set | model, 10 000 macros, `spirec.trim_yield` with the LSB, reach and noise estimate above |
| reads per comparator trim, mean, tt | 45.2 | model, same run |
| trim time per comparator at 2 MHz, mean / longest, tt | 25.1 / 78.5 us | model, same run |
| reads of a noiseless part | 30 (35 clock cycles with the discarded first decision after each code change) | `tests/test_trim.py` |

The model draws the untrimmed offset from a normal distribution with the architecture's 10 mV
budget (the trim bench's 40 transistor samples at tt gave 6.62 mV), steps the trip point by the
extracted LSB per code, and adds the noise estimate (0.583 mV rms at tt) to every read.

## Curves

The figures below are drawn by make targets from the runs they name.

![efficiency against input peak](model_peak.png)

PCE and VCE against the input peak, 1.7 to 1.9 V, at tt, ss_cold and ff_hot, each point the
worst of 20 clock phases (model, `make model-sweeps` on commit 24f1675).

![efficiency against frequency](model_frequency.png)

PCE and VCE against the input frequency, 5 to 100 kHz (model, `make model-sweeps`).

![efficiency against load](model_load.png)

PCE and VCE against the load current, 0.1 to 1 mA (model, `make model-sweeps`).

![efficiency against clock phase](model_phase.png)

Reverse charge and PCE against the clock's phase to the input (model, `make model-sweeps`).

![efficiency against operating threshold](model_threshold.png)

PCE and reverse charge against the operating threshold, plus and minus 6 mV about its nominal
place (model, `make model-sweeps`).

![trim yield](trim_yield.png)

Offset after trim over 10 000 model macros (20 000 comparators) at tt, for three read rules of
the search; the built rule is the last (model, with the LSB and noise estimate of the present
extracted comparator, `make plot-trim-yield`).

![one input cycle](transient_tt.png)

One input cycle of the efficiency bench at tt, phase 0 (schematic and extracted core,
`make plot-transient`).

![comparator core layout](spirec_cmp_layout.png)

The drawn comparator core with its trim bank, 77.4 x 68.3 um (`make layout-png`).

## Known stresses

- The decision bench puts 2.0 V (1.6 V common mode plus 0.4 V) on a comparator input gate,
  above the 1.95 V rating of the 1.8 V devices. This is the specification's test condition.
- In passive mode the PMOS drain-well junctions conduct and inject into the substrate through
  the parasitic vertical PNP, which the kit's models leave out.
- At test-mode exit with the source running, the first switch closure after exit drew up to
  19.9 mA at ff_hot (`make test-exit`, extracted comparator, under the 20 mA limit).

## Not covered

- The NVC, the active diodes, the test muxes, the start-up detector, the clock monitor and the
  logic are not drawn.
  They are simulated on the schematic with estimated wire loads, so the macro has no area, no
  pin placement and no extracted figure beyond the comparator core.
- The clock monitor's bench starts from its operating point. For some tens of microseconds
  after a power-up its reference is still settling and the trip time can be up to 1.8 times the
  figure above (scratch runs, not a bench).
- A brown-out of 1 ms at ss_cold with the load gated by `active` was run once (`make brownout`):
  `active` fell when the rail reached 1.0 V, where the clock and reset source stops, and came
  back 16 us after the source returned. The return through the start-up detector, from a rail
  under its falling threshold, has a bench of its own (`make brownout-deep`), whose first run had not finished at the time of writing.
- Noise is an estimate from `.noise` of a frozen preamp plus the latch's kT/C. ngspice has no
  periodic noise analysis, and no transient noise run was made.
- Trim yield and every sweep come from the model, not from transistors. The model's trim yield
  holds at typical only.
- The offset rows use 40 fixed-seed mismatch samples at typical. Mismatch at the other corners
  was run only on 10 samples (`make trim-corners`).
- The control logic's timing comes from the OpenROAD flow on the kit's Liberty corners, whose
  routed netlist is not the one simulated in the macro.
- Electromigration, latch-up, ESD, aging and the input's behaviour above 1.9 V peak are not
  covered.
