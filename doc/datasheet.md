# Spirec datasheet

Spirec is a full-wave active rectifier hard macro for an energy harvester on SKY130 (sky130A,
1.8 V devices). A floating AC source of 1.7 to 1.9 V peak charges a storage rail of 1.5 to
1.8 V, and the macro runs from that rail. A cross-coupled NMOS pair clamps the lower input
terminal to ground, and a PMOS switch connects the higher terminal to the rail. Each PMOS is
driven by an SR latch that a clocked comparator sets and resets on every edge of a 2 MHz clock,
so the switch conducts only while the terminal is above the rail and no bias current flows
between edges. Each comparator has a 5-bit offset trim that the production test sets through a
test mux. Until the rail is up, a start-up detector keeps the switches open and the PMOS
devices rectify as diodes.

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
| clk | input | 2 MHz clock, rail swing, any phase to the input |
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
| input frequency (sign-off at 20 kHz; model sweep) | 5 | 20 | 100 | kHz |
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
- `clk` runs whenever `rail_ok` and `rst_n` are high and `test_en` is low. A clock that stops
  while a switch conducts leaves its latch set, and reverse current then drains the store
  (about 0.3 to 0.4 V of rail in 15 us). No missing-clock monitor is built.
- In test mode `inp` and `inn` stay within the rail. An input above it turns an off mux switch
  on (100 nA at 3 mV above a 1.8 V rail at ff_hot).
- `rst_n` is held low for the first clock cycles after the clock starts, so that `active`
  rises only over fresh comparator decisions.

## Results

RESULTS_TABLE

## Trim procedure

The trim is done once in production with `spirec/trim.py`, comparator by comparator. The tester
raises `test_en`, selects the comparator with `test_sel`, and holds `pad_p` and `pad_n` at
1.6 V common mode with a differential of half an LSB (1.42 mV). It then runs a binary search
over the 5-bit code, MSB first. After each code change the first decision is discarded. At each
step the tester reads `cmp_out` six times; six equal reads decide the bit, and a split opening
is read on, one read a clock cycle, until one side leads by 12 reads or holds 65 of 128 (a
64-64 tie clears the bit). The half-LSB differential makes the search stop at the code nearest
to zero offset. In operation each comparator is programmed with its operating code, the
trimmed code plus one, which puts its threshold one LSB (plus or minus half an LSB) on the early
turn-off side. A part trimmed at code 31 has no operating code above it and is rejected.

| trim figure | value | source |
|---|---|---|
| LSB at 1.6 V common mode, tt / ss_cold / ff_hot | 2.849 / 2.878 / 2.413 mV | extracted core, `cmp_lsb` |
| reach from mid-code, tt / ss_cold / ff_hot | 42.6 / 43.0 / 36.1 mV | extracted core, `cmp_lsb` |
| macros with both comparators within 1.5 mV after trim, tt | 99.13 % (sigma 10 mV), 99.23 % (sigma 7.45 mV) | model, 10 000 macros, `model` bench and `spirec.trim_yield` |
| reads per comparator trim, mean, tt | 45.6 | model, same run |
| trim time per comparator at 2 MHz, mean / longest, tt | 25.3 / 78.5 us | model, same run |
| reads of a noiseless part | 30 (35 clock cycles with the discarded first decision after each code change) | `tests/test_trim.py` |

The model draws the untrimmed offset from a normal distribution with the architecture's 10 mV
budget (the trim bench's 40 transistor samples at tt gave 7.45 mV), steps the trip point by the
extracted LSB per code, and adds the noise estimate (0.589 mV rms at tt) to every read.

## Curves

The figures below are drawn by make targets from the runs they name.

![efficiency against input peak](model_peak.png)

PCE and VCE against the input peak, 1.7 to 1.9 V, at tt, ss_cold and ff_hot, each point the
worst of 20 clock phases (model, `make model-sweeps`, run before the NVC clamp went from five
to six copies).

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
the search; the built rule is the last (model, `make plot-trim-yield`).

![one input cycle](transient_tt.png)

One input cycle of the efficiency bench at tt, phase 0 (schematic and extracted core,
`make plot-transient`).

![comparator core layout](spirec_cmp_layout.png)

The drawn comparator core with its trim bank, 78.8 x 68.3 um (`make layout-png`).

## Known stresses

- The decision bench puts 2.0 V (1.6 V common mode plus 0.4 V) on a comparator input gate,
  above the 1.95 V rating of the 1.8 V devices. This is the specification's test condition.
- In passive mode the PMOS drain-well junctions conduct and inject into the substrate through
  the parasitic vertical PNP, which the kit's models leave out.
- At test-mode exit with the source running, the first switch closure after exit drew up to
  19.9 mA at ff_hot (`make test-exit`, extracted comparator, under the 20 mA limit).

## Not covered

- The NVC, the active diodes, the test muxes, the start-up detector and the logic are not drawn.
  They are simulated on the schematic with estimated wire loads, so the macro has no area, no
  pin placement and no extracted figure beyond the comparator core.
- No missing-clock monitor is built (see the interface conditions). A stopped clock inside a
  switch's on-window leaves it closed (`make clock-stop`).
- After a brown-out at ss_cold the rail must rise above the detector's rising threshold again
  before active mode returns. The brown-out run with the load gated by `active` failed on an
  earlier detector and has not been completed on the present one.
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
