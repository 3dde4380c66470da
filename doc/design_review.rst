Design review
=============

We reviewed the plan before any circuit was drawn, by reading and hand arithmetic. A second reading of the plan and the specification added four cases (SR-1 to SR-4). Each finding names its failing case, the fix that went into the design or the reason there is none, and the bench or run that covers it, with its result from the first cut.

Every figure in the first table is from the schematic of the first cut. Unless a row says otherwise, it comes from the sign-off run (``make check``) of 2026-12-25 on commit a076ced, which ran every bench at tt, slow_cold and fast_hot and 8 mismatch samples of the linearity bench at each corner.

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
     - Ratio bench: 5.000, 5.000 and 4.999 at tt, slow_cold and fast_hot. With the rail doubled the ratio moved by 0.0009%, 0.0009% and 0.0012% (row rail_doubled, at most 0.1%). The drawn mesh and its drop are under DR-14.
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
     - Glitch bench at tt: 21.3 pVs (127 to 128) and 73.0 pVs (128 to 127), skew 281 ps and 275 ps, against the 5 pVs stretch goal, on the first cut. The matched driver is under DR-12.
   * - SR-1
     - ss, -40 C, DVDD 1.08 V, AVDD 3.6 V. The shifter's NMOS has little overdrive while the PMOS it overpowers has 3.6 V of gate drive, and no bench flips a shifter there.
     - high
     - Fixed. The crossing bench toggles a driver and the range switch both ways with AVDD at the other end of its range (3.6 V at slow_cold, 3.0 V at fast_hot), kept as row crossing_flips.
     - Crossing bench: no missed flip at tt, slow_cold (AVDD 3.6 V, DVDD 1.08 V) or fast_hot (AVDD 3.0 V, DVDD 1.32 V), from ``signoff sim`` of the crossing bench at each corner on 2026-12-25. Since the crossing bench moved onto the whole core, every block's shortest bench has run at the crossings (``make crossings`` on commit ecf17df, in doc/crossings.md): every binding row met, and only the tt-only row iref_pin read 0.821 V at slow_cold with AVDD at 3.6 V.
   * - SR-2
     - Once the array is drawn, a capacitance-only extraction drops the AVDD mesh resistance. A 2 mV average drop would move the ratio to 4.92 while the extracted ratio bench reads 5.00.
     - high
     - The drawn array keeps its AVDD resistance, computed from its drawn straps and an estimated feed, in a mesh netlist outside the drawn cell, and the row mesh_drop fails a run without it.
     - Built. The mesh netlist is typed out from the drawn straps and stays outside the drawn cell, so both the schematic and the extracted simulations carry it. A run with the mesh replaced by shorts fails the row mesh_drop (DR-14).
   * - SR-3
     - The plan's cascode-bias stack (source finger on VBP, diode cascode, sunk by IB2) has two current-setting ends and no good operating point.
     - high
     - Fixed. Each generator is a PMOS held in triode, gate on the generated node, W/L 5.2 um / 3.2 um, below 13 diode-connected array cascodes. Its V_SD becomes every source finger's V_SD.
     - A DC run at tt of the plan's stack, in a scratch deck that was not kept, with VBP at the replica's 2.422 V: 1, 12 and 13 fingers drove VCASC below VSS and 14 fingers left the source finger at -0.045 V margin. With the fix, row saturation_margin holds at every corner (DR-4).
   * - SR-4
     - INL is never rerun on the extracted array. Seven unary cells 1 mV high and seven 1 mV low add up to 1.1 LSB of INL while the ratio stays at 5.00.
     - medium
     - INL in both ranges at all three corners runs on the extracted array with the drawn supply resistance, since the array's cell in signoff/alodac.toml has its layout key.
     - CI run of commit 3afa25f: INL 0.119 and 0.320 LSB, DNL 0.072 and 0.176 LSB, worst of 8 samples at slow_cold, on the extracted array.

Review of the drawn array, the driver and the crossing runs
-----------------------------------------------------------

A second review read the plan for the drawn array, the matched driver, the model and the logic against the first circuit, by reading and hand arithmetic, and DR-17 came from the first circuit's waveforms. The model and logic findings (DR-15, DR-16) were built later, and their rows name their runs. Unless a row says otherwise, its result comes from the clean-clone CI run (``.ci/run``, ``make check``) of commit 3afa25f on 2026-12-25, with the array simulated as its extracted netlist.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-9
     - The planted ratio fault edits the array's schematic, which is only LVS's reference once the array is drawn, so the ratio stays at 5.000 and LVS fails first.
     - high
     - The circuit fault is a slip in the shared slot plan (the main finger's cascode gate given to the range fingers to its right), and its build (``make decks``) remakes the layout, the schematic and the mesh together.
     - Faults check of ``signoff/alodac.toml``: range_fingers_on_vcasc was caught by the ratio row at every corner. In a scratch copy with the patch and ``make decks``, ``signoff sim ratio`` at tt read a ratio of 1.667 on the extracted array (commit 0feeff5).
   * - DR-10
     - The compliance bench probes devices inside the extracted array, whose devices are renumbered, so ngspice stops and no compliance figure is printed.
     - high
     - V_SD from the array's flat inner nets (xu1_8_m2, xr0_m), the range finger's V_SD from a twin stack in the bench, since extraction leaves the four interchangeable range-finger drains unnamed, and V_DSsat from twin fingers. The full-scale changes are printed before any inner net is probed.
     - Compliance on the extracted array at slow_cold: full-scale change 0.00004% and 0.00003%, least margin 0.146 V (row saturation_margin, at least 0.1 V), 0.172 V at fast_hot.
   * - DR-11
     - A ring of n-well ties leaves most of a 450 um by 300 um array beyond the 20 um of LU.a.
     - high
     - An n-well tie strip on WELL at the foot of every row, 21.6 um apart, so every P+ area lies within about 7 um of a tie and the common centroid holds.
     - DRC of the drawn array: zero errors in the kit's KLayout deck (SIGNOFF PASS of signoff/alodac_array.toml, which also held the ratio at 4.9991 to 5.0001 at the three corners on the extracted array). LVS: 3116 devices and 39 ports match, and the layout fault drain_on_neighbour_track (every unit's drain on its neighbour's CELL track) was refused by LVS in the faults check.
   * - DR-12
     - Matched rise and fall within one driver still leave the T7 and B0..B3 crossings 130 to 250 ps apart, and the budget held twice the goal.
     - medium, stretch
     - Both shifter sides are fed by two inverters in parallel from IN, one stage deep each, and all switches stay equal. A 3.8 fF MIM capacitor from each output to its own gate's inverse cancels gate feedthrough.
     - Glitch bench at tt: skew 11.2 ps (127 to 128) and 19.8 ps (128 to 127), areas 23.9 and 12.6 pVs on the extracted array. On the schematic array (signoff sim glitch, tt, commit c5cb23f) the areas were 9.1 and 14.5 pVs. The net gate charge into IOUTP is not printed by the bench. Before, on commit d289b6a: skew 283 ps, 24.4 and 74.8 pVs. The 5 pVs stretch goal is still missed and stands in the pending list (``glitch``).
   * - DR-13
     - A full-scale step moves every CELL track together, and 0.5 pF from the channels into VBP would leave about 0.9 LSB at 250 ns.
     - medium
     - VBP runs on Metal2 at the source gates, with the VCASC and VCASR lines between it and the row's CELL channel on Metal3, the dummy rows carry no gate lines, and the lines stop one finger short of the CELL buses.
     - Extraction of the drawn array: 48.3 fF from all CELL nets into VBP (budget 50 fF), 0.60 to 0.83 pF a unary CELL net (budget 1 pF). Settle on the extracted array: 151.6 ns (1.0 mA range, fast_hot) and 117.0 ns (200 uA range, slow_cold) against 250 ns.
   * - DR-14
     - The mesh's tc1 turns 0.1 mV at 27 C into 0.135 mV at 125 C.
     - low
     - The mesh is typed out from the drawn TopMetal1 straps (0.352 Ohm each, fed at both ends) and an estimated TopMetal2 feed, with the kit's Rparasitic, aiming at 0.074 mV at 27 C. A row holds the drop above zero and at most 0.1 mV.
     - Ratio bench: drop from the AVDD pin to the lowest column piece 0.020 mV at tt, 0.015 to 0.027 mV over the corners (row mesh_drop, 0.001 to 0.1 mV), ratio moved by at most 0.0027% with the mesh doubled. With the mesh replaced by shorts in a scratch copy of commit 0feeff5, ``signoff sim ratio`` at tt read 0 mV and failed the row. The largest drop within a strap is 2.75 uV by the layout script's arithmetic (budget 20 uV).
   * - DR-15
     - Model and transistors in different mismatch samples.
     - medium
     - Same instance names and order in both decks, and a bench that refuses a mismatch between the two replica currents.
     - Built. Both decks hold the reference, bias, range switch, mesh and array as instance xdut in alodac_core's order, and the model bench refuses a run whose replica currents differ by more than 20 ppm or whose VBP differ by more than 20 uV in either range. In the model bench at tt (``signoff sim`` of the bench, 4 samples, commit 0eefe9b) the two decks agreed exactly, and the model and transistor INL differed by at most 6.0e-5 LSB (1.0 mA) and 1.7e-5 LSB (200 uA). A scratch run of sample 2 at tt with the range switch expanded ahead of the reference in the block deck (not kept) read 4141 ppm and 536 uV and was refused. In the CI run of commit ffde7e9, rows model_hi and model_lo read at most 0.00036 and 0.0016 LSB over 4 samples at each corner (fast_hot), and the model-moving fault switch_on_neighbour_cell was caught by row model_one_sample at 10.6 LSB.
   * - DR-16
     - The logic bench can't read the model bench's characterisation.
     - low
     - The logic bench reads a characterisation committed under tests/cases.
     - Built. The bench reads tests/cases/alodac_cells_tt.txt, written from sample 1 of a linearity run at tt on the extracted array (commit 4bcc478), and row logic_bench reads 0 failed checks of 3038 (``signoff sim`` of the logic bench, commit 25e4c54). The CI run of commit ffde7e9 read 0 as well, and the logic fault thermometer_at_least was caught there with 5352 failed checks.
   * - DR-17
     - Code 0 to 1 at tt: the cell node swings between the outputs' voltages (CELL15 from 1.80 to 1.26 V) and dumps about 0.3 pC on IOUTP whatever the cell's weight.
     - medium, dynamic
     - Each driver pulls its on gate down to its own NMOS diode (about 0.54 V at tt) instead of VSS, with switches of L 0.6 um, so both switches sit near saturation and the cell node stays put.
     - Glitch bench at tt: B0's cell node moves by 64 mV at 0 to 1, against about 540 mV before. The worst of the ten transitions is 254 to 255 at 50.4 pVs on the extracted array (34.8 pVs on the schematic array, commit c5cb23f), just over the 50 pVs stretch row, since the on level of about 0.54 V at tt leaves the switch on the high output short of saturation at 1.8 V out (row glitch_worst_stretch, at most 50 pVs, stretch).

CPU ledger
----------

Plan figures are the plan's estimates. Measured figures are the wall time of each run in the clean-clone CI run of commit ffde7e9 on 2026-12-26 (from each run's files, one thread a run on 8 cores), whose total CPU time /usr/bin/time measured. The figures of the CI run of commit 3afa25f, before the model, the logic and flow, and the cuts below, are given in brackets.

.. list-table::
   :header-rows: 1
   :widths: 34 16 12 38

   * - Runs
     - Count
     - Plan CPU-min
     - Measured CPU-min
   * - linearity, both ranges a run
     - 3 corners x 8 samples
     - about 45 extracted
     - 67.9, 2.8 a run (92.4). Every whole-core operating point needs gmin stepping since the driver got its diode on level, and the bench now skips the direct Newton try, which never converges.
   * - function
     - 3
     - about 36 extracted
     - 78.6, 26.2 a corner (96.7). The deck now has a 20 ns step ceiling.
   * - ratio, drift, settle, compliance (3 each), supply, glitch (1 each)
     - 14
     - about 40
     - 56.7: ratio 5.8, drift 6.3, settle 22.1, compliance 4.7, supply 5.5, glitch 12.3 (71.1). The settle bench steps the 200 uA range 2.5 us after the RANGE edge instead of 4 us.
   * - crossing on the whole core
     - 3
     - about 15
     - 15.1 (17.4)
   * - drawn array: DRC, LVS, extraction, ratio at three corners, layout fault, own rule script
     - 1
     - about 8
     - about 6: DRC 0.4, LVS 0.4, extraction 0.4, ratio 4.6, layout fault 0.3 (8.6)
   * - model: switch levels, block characterisation, model in Icarus, whole-core INL
     - 3 corners x 4 samples, and one run without mismatch at tt
     - about 18
     - 25.6 for 13 runs, about 2.0 a run. The whole-core deck, four operating points with gmin stepping, takes most of a run.
   * - logic bench with reset test, and the decoder's flow
     - 1 each
     - about 7
     - 4.2 (logic bench and reset test under 0.1, flow 4.2 on one core, mostly the detailed router)
   * - faults: circuit fault on ratio, model fault on model_one_sample, logic fault on logic_bench
     - 3, 1 and 1 runs
     - about 10
     - 5.3: ratio 3.7, model 1.6, logic under 0.1 (4.0 for the circuit fault alone)
   * - whole make check
     -
     - about 180
     - 261 CPU-min, 44 minutes wall on 8 cores (290 CPU-min and 54 minutes). The clean-clone CI run of commit 629fece, with the same benches, took 272 CPU-min and 45 minutes

The run misses its 180 CPU-min budget by 81 CPU-min and its 30 minute aim by 14 minutes, and stands in the pending list. The function bench sets the wall time, since each corner takes about 26 minutes. Its cost is the whole circuit's switching at every clock edge, about 10,000 time points at about 130 ms each, and not the extraction: a 4 us cut of the deck took 272 s with the extracted array, 256 s with the array's capacitors removed and 247 s with the schematic array. Looser integration either stopped on a timestep too small or changed what the latches did (the failure notes, CI time), so the bench stays at reltol 1e-4 with gear. The function, linearity and model benches alone take 172 CPU-min, so the budget can't be met with the benches that the specification asks for while each whole-core operating point needs gmin stepping.
