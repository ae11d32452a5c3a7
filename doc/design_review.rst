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
       truncation shown without the half LSB); ``trim`` prints the trip points at c-1, c, c+1;
       row offset_trimmed
     - done
   * - R2
     - serious
     - A late-side residual offset keeps the switch on until the reverse current reaches
       V_os/R_p, giving 4.1 to 4.8% reverse charge at 2 to 3 mV late.
     - R_p floor of 3 ohm at tt (3.37 ohm on the schematic); each comparator runs at its trimmed
       code plus one step toward early turn-off (the operating code).
     - rows reverse_charge and function in ``eff``; model sweep of the threshold (not built)
     - partly done: the model sweep is pending
   * - R3
     - serious
     - At the rail's common mode the preamp gain into the latch is about 1, so a minimum latch
       sets an untrimmed offset of 15 to 37 mV and its kT/C exceeds the noise budget.
     - Latch pairs sized for matching (gate areas at or above 0.75 um2 NMOS and 2.3 um2 PMOS).
     - row offset_untrimmed (sigma over 40 samples, reported); noise estimate from .noise
       (not built)
     - partly done: the noise estimate is pending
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
     - done at tt; other corners not run
   * - R5
     - minor
     - 2 MHz over 20 kHz is exactly 100, so four clock phases sample the worst lateness only on
       a 125 ns grid.
     - Four phases in CI; the model sweeps at least 20 phases and the worst one is run on
       transistors outside CI.
     - model (not built)
     - open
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
     - brown-out make target (not built)
     - open
   * - R10
     - serious
     - A clock that stops during conduction leaves the latch set and drains the store.
     - Interface condition until the clock-loss monitor exists.
     - ``spirec_clkmon`` and the stopped-clock target (not built)
     - open
   * - R11
     - serious
     - drv_en can rise over a stale latch at test-mode exit, and pre-charged benches never pass
       through reset.
     - drv_en rises only after two edges on each comparator clock on the normal path, and the
       count restarts on reset release, test exit and any clock gate opening; rst_n joins
       rail_ok and is held low at the start of every pre-charged bench.
     - ``eff``, ``idle`` and ``trim`` hold rst_n low first; Icarus check of the control logic
       in ``tests/test_ctrl.py``; logic bench row (not built)
     - partly done: the logic bench row is pending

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
     - ``tests/test_ctrl.py`` runs the control logic in Icarus and stops clk right after
       test_en rises
     - done
   * - S4
     - minor
     - An LSB of 3.4 to 3.9 mV spreads the ideal rounding residual over more than 1.5 mV, so
       the 99% stretch yield is out of reach whatever the noise.
     - The LSB budget is now 3.2 to 3.4 mV on the schematic at 1.6 V common mode with the
       units' estimated residue, about 2.75 to 2.9 mV after extraction, for at least 41 mV of
       reach.
     - ``cmp_lsb`` block bench; row trim_reach
     - done on the schematic
