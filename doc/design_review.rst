Design review
=============

We reviewed the plan before any circuit was drawn, by reading and hand arithmetic. A second reading of the plan and the specification added four cases (SR-1 to SR-4). Each finding names its failing case, the fix that went into the design or the reason there is none, and the bench or run that covers it, with its result from the first cut.

Every figure below is from the schematic, since no layout is drawn yet. Unless a row says otherwise, it comes from the sign-off run (``make check``) of 2026-12-25 on commit a076ced, which ran every bench at tt, slow_cold and fast_hot and 8 mismatch samples of the linearity bench at each corner.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-1
     - tt, code 255. A stacked cascode input puts IREF near 1.9 V, so the bench's 10 MOhm takes about 2% of the reference and full scale lands on its lower limit.
     - high
     - Wide-swing NMOS cascode mirror with the pin at one V_GS. The bench's Norton source returns to VSS. The 4/51 replica ratio is not trimmed to the bench.
     - Function bench at tt: 993.2 uA and 198.6 uA (limits 980 to 1020 and 196 to 204). Ratio bench V(IREF): 0.728 V at tt (row iref_pin, at most 0.8 V), 0.821 V slow_cold, 0.601 V fast_hot.
   * - DR-2
     - Ratio at every corner. Each finger's source sits below the replica's AVDD by its rail drop, and 1 Ohm of effective rail costs about 0.8% of ratio.
     - high
     - The 51-finger replica is inside alodac_array on the same AVDD mesh. The mesh is fed from both sides, and the schematic carries it as resistors with the metal temperature coefficient, scaled by the parameter ``rail``.
     - Ratio bench: 5.000, 5.000 and 4.999 at tt, slow_cold and fast_hot. With the rail doubled the ratio moved by 0.0009%, 0.0009% and 0.0012% (row rail_doubled, at most 0.1%). The drawn mesh and its printed resistance are not built yet (pending ``array_layout``).
   * - DR-3
     - Function bench, worst at slow_cold. VCASR needs microseconds to move, while a code comes every 500 ns.
     - high
     - 1 um by 1 um cascodes. A 10 um pass gate from VCASR0 and a 10 um pull-up to AVDD, switched break-before-make. The function bench waits 4 us after each RANGE edge. A VBP decoupling capacitor was tried and left out, because it slowed recovery.
     - Function bench prints the recovery at code 255 after each edge (rows range_recovery_to_lo and _to_hi, at most 2 us, every corner): 0.93 us and 1.06 us at tt, 0.81 us and 0.98 us at slow_cold, 1.12 us and 1.20 us at fast_hot (to the low range first, then to the high range).
   * - DR-4
     - slow_cold, 3.0 V, 1.8 V out. A textbook generator ignores the cascodes' body effect and leaves the source fingers 0 to 0.07 V into saturation.
     - medium-high
     - Each cascode-bias generator is a stack of array cascodes in the AVDD well above a device held in triode (SR-3).
     - Compliance bench: least margin of a main, a range and a replica finger 0.146 V at slow_cold, 0.157 V at tt, 0.172 V at fast_hot (row saturation_margin, at least 0.1 V). Full-scale change at slow_cold 0.0009% and 0.0010% (limit 0.5%).
   * - DR-5
     - A stuck level shifter or RANGE, a failed measure or a temperature sweep that never reached the devices still prints a good figure.
     - medium-high
     - Settle prints a figure only for a full-size step. Measure names differ by range. Drift prints V(IREF) at both temperatures. Transients start from a supply ramp. The post scripts refuse a missing, short or garbled record.
     - The pytest cases of each post script (stuck output, swapped edge, missing and garbled file) pass, 60 in all. Drift V(IREF) at tt: 0.773 V at -40 C, 0.651 V at 125 C. Settle steps at tt: 1.788 V and 0.358 V. The planted fault ``range_fingers_on_vcasc`` (one unit's range cascodes on VCASC, ratio about 4.92) was caught by the ratio row in the faults check of the same run.
   * - DR-6
     - A whole sign-off run needs about 220 to 250 CPU-min, 30 to 36 minutes on 8 cores.
     - medium
     - A CPU ledger. The first circuit fault is aimed at the short ratio bench.
     - Measured times are in the table below. The whole CI run took 23.9 minutes on 8 cores and 118 CPU-min (the make check above, timed by /usr/bin/time).
   * - DR-7
     - "D" names both the data pins and the cell nodes, so a top netlist could short data bits onto cells.
     - low
     - Cell nodes are CELL0 to CELL18, CELL15+j with 2^j units.
     - Function bench codes 1, 2, 4, 8, 16, 32, 64, 128 and 255 in both ranges: no code missed at tt, slow_cold or fast_hot, the worst 0.012 LSB from its line (fast_hot).
   * - DR-8
     - Each picosecond of skew between the 127 to 128 switch crossings costs 0.11 pVs. Shifter asymmetry of 100 to 300 ps gives 11 to 34 pVs.
     - low, stretch
     - Skew of at most 40 ps in the budget. Not met in the first cut. One gate path of the driver has one DVDD inverter more than the other, and retiming after the level shifter is the likely fix.
     - Glitch bench at tt: 21.3 pVs (127 to 128) and 73.0 pVs (128 to 127), skew 281 ps and 275 ps, against the 5 pVs stretch goal. Open in the pending list (``glitch``).
   * - SR-1
     - ss, -40 C, DVDD 1.08 V, AVDD 3.6 V. The shifter's NMOS has little overdrive while the PMOS it overpowers has 3.6 V of gate drive, and no bench flips a shifter there.
     - high
     - Fixed. The crossing bench toggles a driver and the range switch both ways with AVDD at the other end of its range (3.6 V at slow_cold, 3.0 V at fast_hot), kept as row crossing_flips.
     - Crossing bench: no missed flip at tt, slow_cold (AVDD 3.6 V, DVDD 1.08 V) or fast_hot (AVDD 3.0 V, DVDD 1.32 V), from ``signoff sim`` of the crossing bench at each corner on 2026-12-25. The other blocks' crossing runs are not run yet (pending ``crossings``).
   * - SR-2
     - Once the array is drawn, a capacitance-only extraction drops the AVDD mesh resistance. A 2 mV average drop would move the ratio to 4.92 while the extracted ratio bench reads 5.00.
     - high
     - Not built yet. The drawn array must keep a distributed AVDD resistance, computed from its drawn mesh, vias and straps, in both the schematic and the extracted simulations, and a run without it must fail.
     - Pending (``array_mesh_resistance``). The schematic carries the estimate today, and the ratio bench with it doubled is above (DR-2).
   * - SR-3
     - The plan's cascode-bias stack (source finger on VBP, diode cascode, sunk by IB2) has two current-setting ends and no good operating point.
     - high
     - Fixed. Each generator is a PMOS held in triode, gate on the generated node, W/L 5.2 um / 3.2 um, below 13 diode-connected array cascodes. Its V_SD becomes every source finger's V_SD.
     - A DC run at tt of the plan's stack, in a scratch deck that was not kept, with VBP at the replica's 2.422 V: 1, 12 and 13 fingers drove VCASC below VSS and 14 fingers left the source finger at -0.045 V margin. With the fix, row saturation_margin holds at every corner (DR-4).
   * - SR-4
     - INL is never rerun on the extracted array. Seven unary cells 1 mV high and seven 1 mV low add up to 1.1 LSB of INL while the ratio stays at 5.00.
     - medium
     - Not built yet. INL in both ranges at all three corners, with the drawn supply resistance, goes into the drawn array's configuration and the ledger.
     - Pending (``array_extracted_inl``). Its ledger line below is an estimate.

CPU ledger
----------

Plan figures are the plan's estimates. Measured figures are the CPU time of one run at the named corner in the run above, where each simulation runs on one thread.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 38

   * - Runs
     - Count
     - Plan CPU-min
     - Measured CPU-min
   * - linearity, both ranges a run
     - 3 corners x 8 samples
     - 48
     - 36.4 (a run: 65 to 81 s at tt, 68 to 93 s at slow_cold, 115 to 140 s at fast_hot)
   * - function
     - 3
     - 15
     - 51.2 (16.7 at slow_cold, 17.2 at tt, 17.3 at fast_hot; 15.1 at tt when run alone with ``make sim BENCH=function CORNER=tt``)
   * - ratio, drift, settle (3 each), compliance (3, since saturation_margin holds at every corner), supply, glitch (1 each)
     - 14
     - 15
     - 32.6 (a run at tt: ratio 0.7, drift 1.0, settle 4.6, compliance 0.4, supply 3.3, glitch 8.5)
   * - crossing (3)
     - 3
     - none
     - 0.5
   * - circuit fault on ratio
     - 3
     - part of 36
     - about 2 (42 s wall for the three corners)
   * - model, drawn array with INL on the extracted array (SR-4, estimate 40), other faults, logic bench and flow
     - not built
     - 30 + 6 + 34 + 7
     - not run
   * - whole make check
     -
     - 157
     - 118 CPU-min, 23.9 minutes wall on 8 cores

The function bench is more than three times its plan, because every clock edge switches the decoder's transistor netlist and the 19 drivers, and it sets the wall time of the run (17 minutes a corner). A larger step ceiling does not help. A run at tt with 10 ns instead of 5 ns reached 6.5 us of its 25.5 us in 4 minutes, no faster than 5 ns, and was stopped there. With the parts not yet built, the ledger comes to about 195 CPU-min, above the 30 minute aim on 8 cores once the function bench's critical path is counted, and about 100 minutes on 2 cores.
