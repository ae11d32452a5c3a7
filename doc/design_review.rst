Design review
=============

This table keeps every failing case found against the plan, before and during the design, with
its severity, the fix (or the reason for none) and the run or test that covers it. "Done" means
the fix is built and the named run or test was executed on this checkout; "open" means it is not
built yet or not run yet, and the row then names the stage that will cover it. Figures come from
schematic simulation unless a row says otherwise.

First review of the plan
------------------------

The plan was reviewed once before any design work, by hand calculation against the
specification and the locked limits.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - R1
     - fatal
     - A sign-only search stops where the offset changes sign, so the residual spreads over a
       whole LSB; at 3.5 mV LSB about 14% of trims exceed 3 mV.
     - The tester holds the pads at a half-LSB differential during the search, so the search
       rounds to the nearest code (residual at most LSB/2).
     - ``tests/test_trim.py`` (model comparator 0.9 LSB either side of four code edges;
       truncation shown without the half LSB); ``make trim-macro`` prints the trip points at c-1, c,
       c+1 (the sign-off ``trim`` bench measures c alone, to stay inside its CI time; its last run
       with c-1 and c+1 is in the design notes);
       row offset_trimmed
     - done
   * - R2
     - serious
     - A late-side residual offset keeps the switch on until the reverse current reaches
       V_os/R_p, giving 4.1 to 4.8% reverse charge at 2 to 3 mV late.
     - R_p floor of 3 ohm at tt (3.37 ohm on the schematic); each comparator runs at its trimmed
       code plus one step toward early turn-off (the operating code).
     - rows reverse_charge and function in ``eff``; the model's sweep of the operating
       threshold over +-6 mV at 20 clock phases a corner (``make model-sweeps``): at the worst
       phase 0.88, 1.11 and 1.05% reverse charge at the nominal threshold (tt, ss_cold,
       ff_hot), 3.42 to 3.93% at 6 mV late, 4 switch pulses throughout; ``make
       eff-worst-phase`` on transistors at the codes 16 and 18: at most 1.14% (code 16,
       ss_cold), 4 pulses in every run
     - partly done: the reverse-charge distribution over the yield samples is not built (Q3)
   * - R3
     - serious
     - At the rail's common mode the preamp gain into the latch is about 1, so a minimum latch
       sets an untrimmed offset of 15 to 37 mV and its kT/C exceeds the noise budget.
     - Latch pairs sized for matching (gate areas at or above 0.75 um2 NMOS and 2.3 um2 PMOS).
     - row offset_untrimmed (sigma over 40 samples, reported); ``cmp_noise`` block bench, an
       estimate from .noise on the extracted core with the latch's kT/C through the preamp
       gain: 0.589, 0.464 and 0.755 mV rms at tt, ss_cold and ff_hot against 0.7 mV;
       ``tests/test_cmp_noise.py``
     - partly done: the estimate is over budget at ff_hot (pending ``noise``)
   * - R4
     - serious
     - Both comparator outputs rise together before regeneration, so an SR latch with q = 1
       sees set and reset at once on a small decision and q glitches.
     - The latch is written only through valid gates, set = dp and not dn, reset = dn and not
       dp, whose inputs trip at 0.35 and 0.75 of the rail.
     - ``make r4`` (the ``decide`` bench with the driver on, +1, +1 and +0.2 mV decisions from
       a set latch); at tt q stayed at 1.772 V or above on a 1.8 V rail (no dip) and the gate
       rose by 0.06 nV. The block bench ``adiode_r4`` with stand-in comparator outputs gave no
       dip at tt, ss_cold and ff_hot
     - done; ``make r4`` at tt, ss_cold and ff_hot gave no dip and a gate rise of at most
       3.8 nV on the extracted comparator (7.5 nV on the schematic one)
   * - R5
     - minor
     - 2 MHz over 20 kHz is exactly 100, so four clock phases sample the worst lateness only on
       a 125 ns grid.
     - Four phases in CI; the model sweeps 20 phases a corner and its worst phase is run on
       transistors outside CI.
     - ``model_phases`` bench in CI, 20 phases a corner (rows model_phases_pce, _vce,
       _reverse and _function); ``make model-sweeps``: worst phase 0.30, 0.15 and 0.40 at tt,
       ss_cold and ff_hot; ``make eff-worst-phase`` at those phases on transistors: 0.30,
       0.52 and 0.55% reverse charge, 4 pulses. The model's reverse charge at its worst phase
       is 2 to 3 times the transistors' at the operating code (design notes, pending
       ``model_common_mode``)
     - partly done: the model's trip point ignores the common mode (Q3)
   * - R6
     - serious
     - A trim bench that restarts per step costs 4 to 6 CPU-minutes a sample and overruns CI on
       two cores.
     - One ngspice session per sample through libngspice, one continuous transient that is
       stopped, altered and resumed.
     - ``trim`` bench; its time on one core is in the README
     - done
   * - R7
     - serious
     - Extraction adds residue to each unit and load to each node, so the LSB drops by about
       15% and the reach falls below 40 mV.
     - The node's fixed load is MIM of the same kind as the units; the LSB is set with the
       units' estimated switched-off residue on the schematic (see S4 for the new budget).
     - row trim_reach on the schematic now; the extracted core later
     - partly done: extraction is pending
   * - R8
     - minor
     - Node capacitance, LSB and energy budgets disagree.
     - Energy is derived from the chosen node capacitance; the comparator bench prints the
       energy per decision.
     - ``cmp_delay`` block bench; row idle_power
     - done
   * - R9
     - serious
     - With the full load on, the passive rail at ss_cold settles near 0.98 V, below the
       start-up threshold, so the rail stays passive.
     - Interface condition; widened by S1 below.
     - ``make brownout`` at ss_cold: with the load gated by ``active`` the rail crept from
       1.040 to 1.053 V in the 3.5 cycles after the restore, under the detector's rising
       threshold, and ``active`` stayed low; ``make brownout-ungated``: 0.848 V at the restore
       (first-cut detector in both; reruns on later detectors stopped unfinished)
     - open, fails
   * - R10
     - serious
     - A clock that stops during conduction leaves the latch set and drains the store.
     - Interface condition until the clock-loss monitor exists.
     - ``make clock-stop`` at ss_cold and ff_hot: switch A stays closed, gate 1.59 to 1.66 V
       below the rail 2 us after the last edge, 325 to 428 mV of rail lost in 15 us;
       ``spirec_clkmon`` (not built)
     - open, listed miss
   * - R11
     - serious
     - drv_en can rise over a stale latch at test-mode exit, and pre-charged benches never pass
       through reset.
     - drv_en rises only after two edges on each comparator clock on the normal path, and the
       count restarts on reset release, test exit and any clock gate opening; rst_n joins
       rail_ok and is held low at the start of every pre-charged bench.
     - ``eff``, ``idle`` and ``trim`` hold rst_n low first; Icarus check of the control logic
       in ``tests/test_ctrl.py``; ``make test-exit``, test mode left at the peaks and the zero
       crossing with a stale latch set: no stale closure at any corner, ``active`` 3.0 us
       after exit, peak switch current 14.4 mA at tt (schematic comparator), 8.84 mA at
       ss_cold and 19.93 mA at ff_hot (extracted comparator, exit at the zero crossing, where
       the rail has sagged most), under the 20 mA limit; ``logic`` bench: test_en pulses of
       1 to 130 slots raised and dropped at each of 20 clock phases, test_sel toggled at every
       phase in and out of test mode, and four seeds of random traffic, with the RTL and the
       gate netlist checked against the logic's model and at the pins (drv_en only after two
       fresh decisions on each side): 0 failures, row logic_bench. The planted logic fault
       (raw test_en no longer clears the count) gave 16026 failures
     - done

Second review of the plan
-------------------------

A second reading of the plan and the specification found four more cases. Each was checked
with the shortest run that shows it, on one block at one corner where that served.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - S1
     - serious
     - The load is released on rail_ok while reset still holds the switches off, so at
       ss_cold with an empty store the loaded passive rail sags to about 0.98 V and active
       mode is never reached.
     - drv_en is brought out as the port ``active``. The interface condition now keeps the
       load under 20 uA whenever ``active`` is low, in reset and test mode too.
     - brown-out make target with the load gated by ``active`` (not built, listed pending)
     - partly done
   * - S2
     - serious
     - The offset rows are set at 1.6 V common mode, but the plan trims and measures at the
       rail's voltage (1.8 V at typical), where a part keeps about 15% of its raw offset.
     - The ``trim`` bench holds both pads at 1.6 V common mode for the search and for every
       trip point, with the supply at the corner's rail. The LSB is set at that common mode.
     - ``trim`` bench, rows offset_trimmed and trim_reach
     - done
   * - S3
     - serious
     - Test mode entered with the clock then stopped leaves drv_en high behind the
       synchroniser, so a switch stays closed and the store discharges into the NVC.
     - Raw test_en forces drv_en low without a clock, as raw rail_ok and rst_n do; only the
       release is synchronised.
     - the ``logic`` bench, with a test request and a reset each made with clk stopped high
       and low (row logic_bench)
     - done
   * - S4
     - minor
     - An LSB of 3.4 to 3.9 mV spreads the ideal rounding residual over more than 1.5 mV, so
       the 99% stretch yield is out of reach whatever the noise.
     - The LSB budget is now 3.3 to 3.4 mV on the schematic at 1.6 V common mode with the
       units' estimated residue, about 2.75 to 2.9 mV after extraction, for at least 41 mV of
       reach (floor raised from 3.2 mV by C3).
     - ``cmp_lsb`` block bench; row trim_reach
     - done on the schematic

Review of the changes made while building
-----------------------------------------

The changes to the plan made in the first transistor-level cut (the ``active`` port and its
load condition, the clock condition in test mode, the asynchronous drop of drv_en, trim at
1.6 V common mode, the new LSB budget, the operating code, the logic's clock buffers, the new
start-up detector and the benches' time-step settings) were read once more by one reader who
had no part in them. The reader worked by hand calculation and by short runs of single blocks
(comparator LSB at 1.6 and 1.8 V common mode, start-up detector on 0.2 and 0.03 V/ms ramps,
passive rail at ss_cold with a 20 uA load, control logic at three time steps). No whole-macro
bench was run for this review.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - C1
     - fatal
     - CI costs far more than the plan's 180 CPU-minutes. Measured on one thread a run:
       ``eff`` about 17 CPU-minutes a run (12 runs), ``trim`` 1.15 a sample (40),
       ``startup`` about 19 a corner (3). With ``decide`` and ``idle`` that is about 310
       CPU-minutes, over 120 minutes of wall time on a two-core machine.
     - Partly fixed. The trim's library session now runs one model thread, as the deck
       runs do (it had taken two, 2.3 CPU-minutes a sample). The rest is not fixed. The cost
       is in the whole macro's 1,150 transistors (two thirds of them the logic's kit cells)
       at about 90 time points a clock edge, and ``eff`` without ``trtol=1`` chatters (24 to
       31 switch pulses). Fewer registers in the logic and a shorter start-up run are the
       next candidates.
     - README's CPU table; ``ci_cpu_budget`` on the pending list
     - open
   * - C2
     - serious
     - The detector's thresholds were taken on a 36 mV/us ramp, where the sense node lags.
       On a 0.2 V/ms ramp the hysteresis is only 25 mV at ss_cold (V_on 1.078 V, V_off
       1.053 V), 28 mV at tt and 33 mV at ff_hot, against the 0.1 V budget. After a
       brown-out at ss_cold with the load switched on when ``active`` rises, a rail droop of
       about 20 mV before the next conduction sends the macro back into reset.
     - Not fixed. The budget cannot be met as written at ss_cold: V_on at most 1.07 V (the
       unloaded passive rail after two cycles, 1.17 V, less 0.1 V) and V_off at least 1.05 V
       (the logic's 1.0 V plus 0.05 V) leave 20 mV for hysteresis. The logic's lowest working
       rail has to come down first. The block bench now takes the thresholds on the slow ramp
       as well as the fast one.
     - ``por`` block bench; ``por_hysteresis`` and ``por_voff_ss_cold`` on the pending list;
       brown-out make target (not built)
     - open
   * - C3
     - minor
     - If extraction cuts the unit step by 14% and adds 5% to the node, an LSB at the old
       floor of 3.2 mV gives 39.4 mV of reach, under the 40 mV row.
     - Schematic floor raised to 3.3 mV (S4). The built LSB is 3.373 mV, 41.5 mV of reach
       by the same factors.
     - ``cmp_lsb`` block bench; row trim_reach on the extracted core (layout not drawn)
     - done on the schematic
   * - C4
     - minor
     - The search uses a fixed half-LSB of 1.65 mV. With an extracted LSB of 2.8 mV the
       residual spans -1.1 to +1.65 mV, so about 5% of comparators lie above 1.5 mV and the
       99% trim-yield stretch is out of reach.
     - The half-LSB follows the extracted LSB (2.849 mV) in ``spirec/trim.py`` and the
       decision bench, so the residual spans -1.42 to +1.42 mV.
     - ``spirec/trim_yield.py`` without noise at tt (sigma 10 mV, 10 000 samples): every
       comparator within 1.5 mV, largest 1.425 mV
     - done
   * - C5
     - minor
     - A part trimmed at code 31 has no operating code above it. Adding one in five bits
       wraps to 0 and puts the threshold about 30 LSB late.
     - ``spirec.trim.operating_code`` keeps such a part at 31 and flags it for rejection.
     - ``tests/test_trim.py``
     - done
   * - C6
     - minor
     - The kit's standard-cell netlists carry no junction areas, and the time-step hint and
       tolerance treat the symptom (a flop race at edges) rather than the missing
       capacitance. A control-bench run at ss_cold without hints gave drv_en at 4.00 us for
       0.2, 1 and 5 ns steps, so the race was not seen there.
     - Not fixed yet. A build-time copy of the used kit cells with areas added, outside the
       repository, would be simulated with and without the hints.
     - ``ctrl_spice`` block bench
     - open

Review of the revised plan
--------------------------

The plan was revised after the first cut: the efficiency bench's logic at gate level, a new CI
allocation, the clock and reset condition from a 1.0 V rail, and the extracted LSB. One reader
with no part in the revision read it against the specification and the landed project by hand
calculation and found the five cases below (P1 to P5). The rows after them are cases met while
building this stage: from reading the first cut's netlists, benches and runs (P6 to P8), on the
drawn comparator core (P9 to P12), on the start-up detector, the test mux and the crossings
(P13 to P18), in the make targets (P19, P20), and in the third attempts at the comparator's
lowest working rail and its trim reach (P21 to P24). No change in this stage altered the plan's
blocks, ports or budgets, so no new reading of the plan was made; the detector keeps its ports
and role, and the split of the macro netlist into its analog core and the logic is a netlist
arrangement only.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - P1
     - high
     - The CI allocation left out the bridges, the extraction and the model's own efficiency
       runs, and came to about 210 CPU-minutes against 200.
     - The allocation was rebuilt: at most 160 CPU-minutes with the drawn core, 200 in all.
       The gate-level ``eff`` costs about 4 CPU-minutes a run with its bridges and kit cells.
     - the whole ``.ci/run`` on a clean clone under ``/usr/bin/time`` (README's CPU table)
     - see the CPU table
   * - P2
     - high
     - A clock and reset source that starts only at 1.5 V never starts the macro, because the
       detector enables the comparators near 1.1 V at ss_cold and the passive rail stays
       below 1.5 V. Benches with the pins at 1.8 V from time zero hid it.
     - Interface condition: ``clk`` and ``rst_n`` valid from a 1.0 V rail. The whole-macro
       benches drive every pin through a kit buffer supplied from ``vout`` and hold it low
       until ``vout`` passes 1.0 V.
     - row startup at every corner in CI
     - done
   * - P3
     - medium
     - In a gate-level ``eff`` with ideal bridges, ``rail_ok``, ``q_a`` and ``q_b`` would
       enter the logic with no load and no real threshold, and a slow ``rail_ok`` edge could
       not glitch the driver enable.
     - A kit cell on transistors, supplied from ``vout``, on each side of every bridge
       (``benches/ctrl_gates.inc``); ``make eff-transistor`` runs the same bench with the
       logic on transistors.
     - ``make eff-transistor`` at tt, ss_cold and ff_hot, phase 0: 4 pulses each, PCE within
       0.044, VCE within 0.00001 and reverse charge within 0.005 percentage points of the
       gate-level runs
     - done
   * - P4
     - medium
     - A tight-step window tied to the bench clock ends before the slowest decisions at
       ss_cold, so a window accepted at tt could give false figures there.
     - Such a window is referenced to the comparators' clocks and lasts at least 10 ns plus
       the clock path. The one tried (0.25 ns over 16 ns) cost more than ``trtol=1`` alone
       and was not kept, so ``eff`` has no window.
     - design notes, the window trial at tt
     - closed, no window in use
   * - P5
     - medium
     - With a rounding residual up to LSB/2 and a three-read majority, about 10% of trims
       exceed the 1.5 mV stretch row.
     - Every step of the search votes: six agreeing reads decide, and a split opening reads
       on, one a cycle up to 128, until one side leads by 12 or holds 65 reads. Voting in the
       last two steps alone, as first planned, left the model at 94.9%, because code 16 and
       the multiples of 4 get their close call in an early step.
     - ``tests/test_trim.py``; ``spirec/trim_yield.py`` at tt (LSB 2.849 mV, reach 42.6 mV,
       noise estimate 0.589 mV, 10 000 samples): 99.2% of macros with both comparators
       within 1.5 mV at sigma 7.45 mV and 99.1% at 10 mV, against 83.5% with three reads and
       94.9% with the last two steps voting; ``tests/test_trim_yield.py``; the ``model``
       bench prints the yield for the stretch row trim_yield
     - done
   * - P6
     - high
     - ``eff`` with the default ``trtol`` gave 28 pulses and 12.8% reverse charge at tt, so
       its figures rest on the step control.
     - ``trtol=1`` kept. A reference run at ss_cold with ``reltol=1e-4`` on top gave the same
       figures (PCE 97.528% against 97.530%, reverse charge 0.651% in both).
     - design notes; README
     - done
   * - P7
     - medium
     - The kit's cell netlists carry no junction areas, and the flops race at the default
       step.
     - The build adds areas to every transistor of the logic's cells by a rule taken from
       the kit's extracted flop. The race remains at a 20 ns step limit at tt and ff_hot, so
       ``startup`` and ``idle`` keep the time-step hints.
     - ``ctrl_spice`` with and without the 0.2 ns step, at tt, ss_cold and ff_hot;
       ``tests/test_cell_areas.py``
     - done, hints kept
   * - P8
     - medium
     - The microcontroller's pins came from ideal 1.8 V sources, so the logic was clocked
       while the rail was empty.
     - As P2.
     - row startup
     - done
   * - P9
     - serious
     - The first extracted comparator had a 20 mV systematic offset at code 16 (unequal foot
       junctions, track spans and latch-source capacitance).
     - Feet as four islands, shielded tracks of equal span, latch sources joined in place.
     - ``cmp_lsb`` at tt (trip -0.84 mV at code 16, extracted); ``decide`` code difference 0
       at tt, ss_cold and ff_hot in ``signoff run signoff/spirec_cmp.toml``
     - done
   * - P10
     - serious
     - A trim unit drawn on the wrong code bit would go unseen by the offset rows, since the
       search corrects around it.
     - Planted layout fault ``trim_unit_wrong_bit``.
     - ``signoff run signoff/spirec_cmp.toml``, caught by LVS
     - done
   * - P11
     - serious
     - The extracted trim reach at ff_hot is 36.1 mV against 41 mV, because the LSB falls
       with the kit's low cap corner (2.32 mV at tt with low res and cap, 2.85 mV typical).
     - None kept. The architecture states the 41 mV at tt, where it is met (42.6 mV in
       ``cmp_lsb``). A fixed load of unit squares that follows the cap corner was tried and
       not kept (P24).
     - ``cmp_lsb`` at three corners and at split corners; ``make trim-corners`` (35.4 mV
       least of 10 samples at ff_hot before the low-Vt latch supply, not rerun); pending
       ``cmp_reach_ff_hot``
     - open
   * - P12
     - minor
     - The extracted comparator energy at tt is 2.10 pJ idle and 3.81 pJ balanced (3.77 pJ
       balanced at ff_hot) against 2.0 and 3.5 pJ.
     - None yet. The node capacitance follows the 2.85 mV LSB. The idle row is met.
     - ``cmp_delay`` at tt, ss_cold and ff_hot; pending ``cmp_energy``
     - open
   * - P13
     - serious
     - At ss_cold the comparator needs a 0.95 V rail and the passive rail reaches 1.172 V, so
       V_off of at least 1.00 V and V_on of at most 1.072 V leave 72 mV for 0.1 V of
       hysteresis.
     - Low-Vt latch supply switches in the comparator (0.91 V at ss_cold, extracted) and a
       standard-Vt 0.42/8 sense device in the detector: V_on 1.069 V, V_off 0.964 V,
       hysteresis 0.105 V at nominal. On 8 mismatch samples only 2 meet every budget (V_off
       sigma 5.2 mV).
     - ``por`` at ss_cold with 8 samples, ``cmp_delay --at vrail=0.90/0.91``; pending
       ``por_voff_ss_cold``
     - done at nominal, open on mismatch
   * - P14
     - serious
     - The detector's hysteresis was 25 to 33 mV.
     - Five-to-one hysteresis branch and a 30/1 high-Vt sense device.
     - ``por`` at three corners and five crossings, 8 mismatch samples at ss_cold
       (0.103 V or more)
     - done
   * - P15
     - serious
     - With a standard-Vt first inverter, ``rail_ok`` stayed high on a 36 mV/us collapse at
       ss_cold.
     - Low-Vt first inverter and a 10 fF guard.
     - ``por`` fast ramp
     - done
   * - P16
     - serious
     - V_off lies under the comparator's lowest working rail plus 0.05 V at tt, ff_hot, ss_hot
       and ff_cold, and at ss_hot the logic and the latch fail near V_off (0.65 V).
     - As P13. V_off is now 0.889, 0.743, 0.744 and 1.013 V against 0.79, 0.60, 0.73 and
       0.83 V. The latch, driver and logic work at the comparator's low-Vt-only rails, each
       under the new V_off (``adiode_turnoff`` 22 to 64 ns off, drv_en 4.1 to 4.2 us).
     - ``por`` at five corners; ``cmp_delay``, ``adiode_turnoff`` and ``ctrl_spice`` with
       ``--at vrail``
     - done
   * - P17
     - minor
     - Test mux leakage at ff_hot against the 100 nA budget, and an input above the rail in
       test mode turns an off switch on.
     - Leakage 91.4 nA. Interface condition: ``inp`` and ``inn`` stay within the rail in test
       mode.
     - ``tmux`` at three corners
     - done
   * - P18
     - serious
     - Crossing misses on the schematic before the comparator was drawn: NMOS on-resistance
       1.61 ohm at ss_hot, trim reach 37.4 mV at ss_cold with res and cap low, balanced
       energy 4.00 pJ at ff_hot with res and cap high.
     - None yet.
     - ``make crossings``; pending ``crossing_nmos_ron``, ``crossing_trim_reach``,
       ``crossing_cmp_energy``
     - open
   * - P19
     - serious
     - The trim bench reads the SR latch, so the readout register and ``cmp_out`` were never
       exercised on transistors.
     - ``make trim-macro`` runs the production procedure through ``test_en``, ``test_sel``,
       the pads and ``cmp_out`` of the whole macro.
     - ``make trim-macro`` at tt and ff_hot (schematic comparator): code 16 for both
       comparators, as in the trim bench; the step is 3.5% smaller through the macro (pending
       ``trim_macro_step``)
     - done, one difference open
   * - P20
     - minor
     - The trim bench holds the pads at 1.6 V also at ss_cold on a 1.5 V rail, above the
       rail, against the test-mode interface condition.
     - The pads sit at the lower of 1.6 V and 0.1 V under the rail. The offset rows run at tt
       on a 1.8 V rail and keep 1.6 V.
     - ``tests/test_trim.py``; ``make trim-corners`` at ss_cold (1.4 V, 10 samples): offset
       1.32 mV, reach 34.6 mV, pending ``trim_reach_ss_cold``
     - done, one figure open
   * - P21
     - serious
     - The low-Vt latch supply cut the trim step: LSB 2.76 mV at tt, and the trim bench's
       reach at tt 39.7 to 40.0 mV on 8 samples, against the 40 mV row.
     - Fixed load cut from 9.65 to 9.45 um squares: LSB 2.849 mV, and the trim search's half
       LSB follows it.
     - ``trim --samples 8`` at tt (41.0 to 41.5 mV); ``cmp_lsb`` at three corners; the CI
       run's 40 samples
     - done
   * - P22
     - minor
     - At the comparator's lowest working rails the losing output rises past half the rail
       before the latch resolves (also on the former comparator).
     - None yet. Those rails lie at least 0.05 V under V_off at nominal.
     - ``cmp_delay --at vrail=V``; pending ``cmp_low_rail_loser``
     - open
   * - P23
     - minor
     - The detector's 0.42/8 sense device gives a V_off sigma of 5.2 mV at ss_cold, against
       about 2 mV for the former 30/1 device.
     - None. Wider devices drift more with temperature.
     - ``por --samples 8`` at ss_cold; pending ``por_voff_ss_cold``
     - open
   * - P24
     - minor
     - A fixed load built from 1x1 um unit squares, which follows the cap corner, raised the
       reach at ff_hot to 40.6 mV but raised the comparator's lowest rail at ss_cold to
       0.92 V (with the low-Vt supply) and the 800 mV decision at ss_cold to 3.02 ns (with
       the standard-Vt supply).
     - Not kept; the squares stay (P11).
     - ``cmp_lsb`` and ``cmp_delay`` at three corners and ``cmp_delay --at vrail=0.91/0.92``
       at ss_cold, on the unit-array load
     - closed, not adopted
   * - P25
     - high
     - (C1 of the second review) A planted fault on ``model_agreement`` would rerun the model's
       own transistor ``eff`` at every corner.
     - The model's fault is aimed at a row of our own printed by ``model_phases``, which runs
       the block benches into the model with no ``eff`` (about 25 CPU-seconds a corner). The
       slip: the active diode's PMOS switch written w=16 for w=160
       (``tests/faults/switch_finger_width.patch``), about 38 ohm at tt.
     - ``[[fault]]`` on row model_phases_vce; ``signoff sim`` of ``model_phases`` on a patched
       copy: VCE at the worst phase 0.871 at tt and 0.853 at ff_hot against 0.88 (caught),
       0.897 at ss_cold; the unpatched design gives 0.927, 0.936 and 0.920; the sign-off
       run's fault check (README)
     - done

Review of the model, logic and trim changes
-------------------------------------------

The changes of the model and logic stage (every trim step voting, the trim common mode on a low
rail, the trim bench's discarded centre read and dropped neighbour codes, six NVC clamp
copies, the model and its own rows and fault, the logic bench, the flow and its fault, the CI
time) were read once by one reader who had no part in them. The reader read the plan, its
review and the specification in full, the diffs of the trim, bench, clamp, review, pending and
configuration files, and the trim-yield, logic-bench and flow code in full; the model's phase,
sweep and plot code, the logic's reference model and most tests were not read. No simulation
was run for this reading; two small calculations were (a Monte Carlo of the search on a bank
with unit mismatch, and a standard error).

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - Q1
     - serious
     - The trim-yield model steps every code by exactly one LSB, with no bank mismatch. The
       1 x 1 um MIM units have about 2.8% sigma each in the kit, so the middle step has a sigma
       of about 16% of an LSB, and a step 2.6% wide of 2.849 mV already leaves a residual past
       1.5 mV. The reader's noiseless search over 200 000 comparators with that unit mismatch put
       about 2.4% of macros past 1.5 mV at sigma 10 mV, so the yield with noise is nearer 96.8%
       than the 99.13% printed.
     - Not fixed in that stage. In the next one each unit of the model's bank is drawn from the
       kit's matching as the benches simulate it (0.41 % a unit), and the yield is 99.12 % at
       tt. The 2.8 % figure is the kit's other model set's; see M2.
     - ``tests/test_trim_yield.py``; the ``model`` bench's trim_yield figure; pending
       ``trim_yield_mim_matching``
     - done in the model; the figure's source stays open (M2)
   * - Q2
     - serious
     - CI took 196.9 CPU-minutes against 200, a margin of 3.1, while runs of the same work
       vary by about 5. The trim bench takes 63 CPU-minutes against an allocation of 40; on a
       noiseless bench every vote ends at its six-read opening, 35 cycles a comparator where
       three reads a step took 20.
     - Not taken as proposed: the reader suggested a two-read opening in the sign-off bench
       alone, but the bench must run the production procedure. Open: a cheaper trim deck or a
       revised allocation.
     - README CPU table from each clean-clone ``.ci/run``: a second run of the same checks
       (commit dbad00c) took 204.5 CPU-minutes, over the budget; pending ``ci_cpu_budget``
     - open
   * - Q3
     - medium
     - R2 and R5 rest on the model's worst phase and threshold sweep, but the model takes its
       trip point at 1.6 V common mode, and its reverse charge at its worst phase is 2 to 32
       times the transistors', so the transistors' own worst phase was never searched. The
       plan's reverse-charge distribution over the yield samples is not built.
     - R2 and R5 are marked partly done. The model's trip point should come from ``cmp_lsb`` at
       the rail's common mode (the plan's S(CM)).
     - pending ``model_common_mode``; ``make model-sweeps`` and ``make eff-worst-phase``
     - open
   * - Q4
     - minor
     - With 10 000 samples the yield's standard error is 0.09 points, so 99.13% is 1.4
       standard errors above 99%. The comment in ``spirec/trim.py`` quoted 99.2% (the 7.45 mV
       sigma figure) while the row reads 99.13% at 10 mV.
     - The comment now quotes 99.13% at 10 mV with its standard error.
     - ``spirec/trim.py``; README and datasheet trim tables
     - done for the wording; the margin stays
   * - Q5
     - minor
     - Without the neighbour codes the sign-off trim bench no longer checks on transistors that
       the search rounds to the nearer code (R1); ``make trim-macro`` still does, but its trim
       step differs from the bench's (pending ``trim_macro_step``). The plan's bench table still
       lists c plus and minus one.
     - None in this stage: the CI time has no room for them (Q2). The last CI run with them
       (commit e77efa0) found the nearer code on 79 of 80 comparators and a tie on the 80th.
     - design notes; ``make trim-macro``
     - open
   * - Q6
     - minor
     - The trim comment said the pads stay as near the rail as they may, but on a 1.8 V rail
       they stay at 1.6 V. The datasheet did not say at which rail production trims. At
       ss_cold the fixed half-LSB of 1.42 mV is about 0.62 of the local LSB at 1.4 V common
       mode, and the plan's S(CM) likely explains the reach's fall there.
     - The comment now says 1.6 V is kept on rails of 1.7 V and above so that the offset rows
       hold at the specification's common mode; the datasheet states the production trim rail;
       the pending row names S(CM) as the likely cause.
     - ``tests/test_trim.py`` common-mode cases; ``make trim-corners``; pending
       ``trim_reach_ss_cold``
     - done for the wording; the reach stays open
   * - Q7
     - minor
     - The model sweeps and their plots ran before the clamp went to six copies (R_n 1.05 ohm at
       tt then, 0.88 now); the README and the datasheet say so.
     - Rerun ``make model-sweeps`` and redraw the plots.
     - ``make model-sweeps``
     - open
   * - Q8
     - minor
     - The flow's comment said its 1.28 V slow corner covers a rail that falls to about 1 V;
       the kit has no lower library, and below 1.28 V the logic's timing rests on the
       transistor ``startup`` bench.
     - The comment in ``flow/config.mk`` now says so.
     - row startup at ss_cold
     - done

Third review of the plan: the second stage
------------------------------------------

The plan's second stage (the missing-clock monitor, the power stage drawn, then the whole
macro and its modes) was read once by one reader who had no part in it, by hand calculation
against the landed design, and five cases were reported (D1 to D5). This stage built the
monitor and the repairs of the model, logic and trim stage; the power stage is drawn in the
next one, so D3 stays open here. The rows after them (M1 to M5) are cases met while building
this stage. No change in this stage altered the plan's blocks, ports or budgets: the monitor has
the ports and budgets that the plan gives it, and `alive` enters the logic as the plan says.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - D1
     - high
     - A monitor charged by a plain long-channel current spreads its trip time ten to twelve
       times from ss_cold on a 1.0 V rail to ff_hot on 1.9 V, while the window from the 400 ns
       hold to the 2 us trip allows five.
     - Both timing nodes are discharged by copies of one beta-multiplier current whose
       resistor is a stack of low-Vt NMOS devices with their gates on the rail, so the current
       grows with the rail as the timing swing does; the timing capacitance is gate oxide, so
       the capacitor corner does not enter. The window was worked by hand first (design
       notes). The trip is 0.71 to 0.99 us at tt, ss_cold and ff_hot on 1.9 V and on each
       corner's lowest rail, 0.54 to 1.59 us over all eight corners, with a sigma of 4.5 to 6 %
       in 10 mismatch samples at ss_cold and at ff_hot; no false trip with 400 ns phases.
     - rows clkmon_trip_* and clkmon_hold_* at tt, ss_cold and ff_hot; ``make clkmon``; the
       planted mirror fault
     - done
   * - D2
     - checked, not confirmed
     - The switch's drain-well junction as a vertical PNP could weaken start-up and brown-out
       recovery; the 1 uF store recharges passively to V_on in about 1 ms at ss_cold, so
       "within 3 cycles" could never hold.
     - The criterion is gone; ``make brownout`` reports the recovery time and rail, with the
       logic at gate level as in ``eff``. In the 1 ms gap at ss_cold the rail stays above the
       detector's falling threshold (0.995 V at the restore), `active` falls only when the
       pins go low at 1.0 V, and it returns 16.0 us after the restore. The return from under
       the threshold (``make brownout-deep``) had not finished at the time of writing.
     - ``make brownout``, ``make brownout-deep``; row startup
     - done for the 1 ms gap; open for the deep brown-out
   * - D3
     - high
     - C-only extraction never shows the straps, vias and pin wires of the power path.
     - Not in this stage: the power stage is drawn in the next one, with its strap and via
       resistance carried as explicit resistors.
     - the drawn blocks' switch_ron rows (next stage)
     - open
   * - D4
     - medium
     - The clock-scaled mode outruns the fixed 2 us monitor at fast inputs.
     - Not in this stage: the mode is not built. At 2 MHz and 20 kHz a stop costs under 10 mV
       of rail (``make clock-stop``).
     - the mode's make targets (later stage)
     - open
   * - D5
     - high
     - The plan added work to a CI that measured 197 to 205 CPU-minutes against 200.
     - The trim sample was cut to about 0.7 of its CPU time (narrow bisection brackets placed
       from the search, only the comparator under test clocked, a 100 ns step limit between
       edges). The monitor's rows run on a 15-second block bench, its fault on the same bench,
       and the clock-stop and brown-out runs stay make targets. The monitor adds about 12 % to
       an ``eff`` run (the first 20 us, with and without it, on the same machine). The
       clean-clone run of this stage took 420.4 CPU-minutes on its machine, which ran the
       first 20 us of ``eff`` of the commit before this stage in 131 s, so it is about twice
       as slow as the machine that measured 157; the budget is not shown.
     - the README's CPU table from a clean-clone ``.ci/run``
     - open (pending ``ci_cpu_budget``)
   * - M1
     - serious
     - With the monitor in place the macro found no operating point from a charged rail in
       ``clock_stop`` at ss_cold (logic on transistors), and the run started silently from a
       0.33 V rail. The monitor's start node had no DC path while its reference is off.
     - An off minimum PMOS gives the start node a leakage path to the rail; the monitor's
       figures did not move. One case (ff_hot, clock high at the start) still fails with the
       logic on transistors, so ``clock_stop`` runs the logic at gate level, where all four
       cases converge.
     - ``make clock-stop``; pending ``transistor_logic_op`` for the make targets that keep the
       logic on transistors
     - done for clock_stop; open for test-exit and eff-transistor
   * - M2
     - medium
     - The kit's two model sets give the 1 x 1 um MIM unit a matching sigma of 0.41 % (the
       combined set, which the benches simulate) and 2.87 % (the other set). With the larger
       figure the model's trim yield is 96.82 % at tt, and no trim step reaches 99 %.
     - The model's bank draws each unit from the simulated set's figure (99.12 % at tt). One
       production step was tried against the larger figure and is not used. A bank of larger or
       finer units is the fix if the larger figure holds.
     - ``tests/test_trim_yield.py``; the ``model`` bench's trim_yield figure; pending
       ``trim_yield_mim_matching``
     - open
   * - M3
     - minor
     - The plan asked for the cheaper trim bench to give the same codes and trip points within
       0.05 mV; the bench's trip points move by one to three 58.6 uV bisection steps with the
       order of reads alone, and clocking one comparator at a time moved the code-31 trip point
       by up to 0.29 mV.
     - The codes agree on all 10 comparators checked and the rows' figures moved by under
       0.2 mV; recorded, not fixed.
     - five samples at tt against the previous bench (design notes); pending
       ``trim_bench_check``
     - open
   * - M4
     - minor
     - After a power-up the monitor's reference settles over 80 to 150 us, and in that time
       the trip can take up to 1.8 times the bench's figure; the bench starts from its operating
       point.
     - None yet; the startup row, with the monitor in the macro, is met.
     - scratch ramps (design notes); pending ``clkmon_power_up``
     - open
   * - M5
     - minor
     - The brown-out deck's stop times passed through ngspice's six printed digits, so a stop
       fell just short of the time checked and the run looped to its end.
     - Stops are set 50 ns late and checked with 100 ns of slack.
     - ``make brownout``
     - done

Comparator cases after the second stage
---------------------------------------

Neither fix changes the plan's blocks, ports or budgets.

.. list-table::
   :header-rows: 1
   :widths: 5 8 30 30 20 7

   * - #
     - severity
     - failing case
     - fix
     - covered by
     - status
   * - N1
     - high
     - A step 10 or 125 ns into the precharge: the first decision after +-800 mV went wrong.
     - A clocked PMOS equalises ``sa`` and ``sb`` through the precharge.
     - row decisions, three clock phases
     - done
   * - N2
     - medium
     - With the macro's clock driver the trim reach read 39.0 mV.
     - Fixed load of 9.1 um squares (LSB 2.86 mV).
     - row trim_reach
     - done
