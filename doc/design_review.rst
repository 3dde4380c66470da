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

Findings from the release review and the plan beyond the specification
-----------------------------------------------------------------------

Findings DR-18 to DR-25 came from the clean-clone CI run of the specification's release and its waveforms (DR-18 to DR-20), and from a reading of the plan for the work beyond the specification (DR-21 to DR-25), in the Alodac design review of the plan. Every finding that needs a circuit change is open here, since the work recorded in this section changed benches, decks and the CPU ledger and left the circuits as they were. Unless a row says otherwise, its result comes from the clean-clone CI run of commit ff7e3f4 (``.ci/run`` with an empty HOME, /usr/bin/time) on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 6 26 8 28 32

   * - Finding
     - Failing case
     - Severity
     - Fix
     - Test or run, and result
   * - DR-18
     - Settle at fast_hot, 0 to 255 in the 1.0 mA range: the fall settles with the load's own 18.5 ns, the rise slows to about 24 to 30 ns once IOUTP passes about 1.2 V, because the OUTP switches leave saturation and the unary cell nodes must follow the output.
     - medium
     - Open. The on level that tracks the switch's own \|V_T\| is the next change to the driver (Alodac architecture, Glitch and settling).
     - Settle bench on its new 50 ns step ceiling and step guide: settle_hi 151.65 ns at fast_hot, settle_lo 117.34 ns at slow_cold, as before the cut. No row yet compares rise and fall.
   * - DR-19
     - Glitch bench at tt: at 127 to 128 and 15 to 16 four full-size binary switch pairs turn over against one unary pair, putting a 6.3 and 6.6 mV spike on a 7 mV step.
     - medium, stretch
     - Open. Binary switch pairs, last stages and cancellation scaled with the cell's weight come with the driver change above.
     - Glitch bench at tt: 23.1 pVs at 127 to 128, worst 51.7 pVs at 254 to 255, skew 11.1 ps. Both stretch rows stay in the pending list (``glitch``).
   * - DR-20
     - The release CI run: the function bench, seventh in the configuration, ran alone on three of eight cores for its last 19 minutes.
     - low
     - Built. The configuration lists the benches longest first (function, settle, crossing, glitch, flow, then the rest), the function deck runs 10.5 us instead of 25.5 us, and no run is longer than 11.7 minutes (glitch at tt; the function runs took 8.0 to 8.5 minutes).
     - This run: 22.9 minutes wall against 127.7 CPU-min, so 16.0 minutes if the eight cores were never idle.
   * - DR-21
     - Power-down with the reference's input cascode on the output cascodes' gate: IREF's only path to VSS is cut and the pin charges towards the source's compliance.
     - high
     - Open: power-down is not built. The plan gives the input cascode a gate of its own, pulled to AVDD while powered down (Alodac architecture, Power-down).
     - None yet.
   * - DR-22
     - With the driver or the reference drawn, the linearity and model decks would read device currents inside a flat, renumbered extracted netlist and stop.
     - high
     - Built. No bench reads a device inside a block. ``alodac_meas/probed.py`` writes alodac_core_probed from alodac_core at build time, with a 0 V source in series with every driver's CELL port and one into the reference's IB1 port, every instance, name and order kept, and the linearity and model benches read those sources. The whole-core code 255 in the 1.0 mA range stays as the check of the sum.
     - Every linearity and model row met in this run on the probed core (rows below). Figures moved by at most 1.6e-3 LSB from the device reads (failure notes, CI time). The case with the driver drawn has not been run, since the driver is not drawn yet.
   * - DR-23
     - At the release's unit costs, the third range, power-down and four drawn blocks add 60 to 120 CPU-min to a ledger already at 261.
     - high
     - Built for the ledger: the run is cut to 127.7 CPU-min (ledger below). Open for the modes: no clockless transient of the core with the code held has been timed yet, and each new row is to be priced before it is built.
     - This run, and the ledger below.
   * - DR-24
     - Binary drivers scaled to 1/16 and 2/16 of the unary fall under the smallest MIM capacitor and pmosHV width.
     - medium
     - Open. Every switch pair and cancellation capacitor is still the unary size, so nothing is under the kit's minimum today. The check of each scaled size comes with the scaled drivers.
     - None yet.
   * - DR-25
     - The drawn reference's own ratio row over 8 samples fails on mismatch alone, and the bench's 10 MOhm loss is outside its window.
     - medium
     - Open: the reference is not drawn (Alodac architecture, Drawn core).
     - None yet.

**DR-28 The README's main command fails on a fresh clone.** Failing case: ``make`` on a fresh clone of commit 255fd88 with an empty HOME built the venv and the decoder, then ``signoff sim signoff/alodac.toml function --corner tt`` stopped at once with "there is no file build/layout/alodac_array.gds", because the ``all`` target listed its own inputs and the layout was not among them, while ``make sim`` and ``make check`` built it. Fix: ``all``, ``sim``, ``crossings`` and ``check`` take one list of built inputs (``BENCH_INPUTS`` in the Makefile: the venv, the decoder and the generated decks, which build the layout). Check: ``tests/test_make_inputs.py`` reads the function bench's built inputs from the sign-off configuration (a listed cell's layout under build/) and from its deck (an ``.include`` under build/), and asks ``make -n -B``, a dry run as on a tree with nothing built, whether each comes out of a recipe before the bench runs, for ``make`` and ``make sim``. It runs in ``make test`` on CI's clean clone and runs no simulation. With the old ``all`` target put back in the work tree it failed for ``make`` ("runs the function bench without building ['build/layout/alodac_array.gds']") and passed for ``make sim``. Run: ``make`` on a fresh clone of commit 818b9aa with an empty HOME built the venv, the decoder, the layout and the generated decks and ran the function bench at tt to its end, every row met (993.23 and 198.64 uA, 0 codes missed), in 7.9 minutes wall and 7.9 CPU-min (/usr/bin/time).

The later findings of the same review, DR-26 (the cell node, glitch and skew away from tt, taken up in the next section), DR-27 and DR-29 (the kick of a range change on the bias lines and its budget), DR-30 (the drawn driver's own row on an ideal source) and DR-31 (the top's LVS), are open, each for the work that builds its part.

The cell node held still and the switches scaled
------------------------------------------------

The driver and the bias block were changed for DR-18, DR-19, DR-24 and DR-26 (Alodac architecture, Glitch and settling). Each driver's on gate now rests on a PMOS follower whose gate, VONG, comes from an on-level chain in the bias block, and the binary switch pairs and last stages scale with their cells. The failures met on the way, and the scratch runs that looked for the charge behind the 127 to 128 spike before the change, are in the failure notes (Cell node and switches). Unless a row says otherwise, its result comes from the clean-clone CI run of commit bde1c35 (``.ci/run`` with an empty HOME, /usr/bin/time) on 2026-12-26.

.. list-table::
   :header-rows: 1
   :widths: 6 30 32 32

   * - Finding
     - Fix
     - Row that holds it
     - Result
   * - DR-18
     - Built. The on level tracks the switch's own \|V_T\|: the chain copies one cell's on path upside down (the cascodes' source level from a copy of the VCASC generator's triode device, a 0.4 V drop, a switch at a switch's current density, a follower at a follower's density), so each switch's source sits 0.4 V under its cascodes' sources. DC runs of the whole core with the array's schematic (scratch decks, not kept) at code 255 and 1.8 V out leave at least 0.14 V of saturation margin on the switch and 0.16 V on the cascode, both least at fast_hot with AVDD at 3.0 V. The triode device's gate is its own copy of VCASC (VGO), since a RANGE edge kicks VCASC and every on level followed it.
     - settle_rise_fall (the rise within 5 ns of the fall in each range, every corner) and settle_margin (at most 125 ns, every corner), from the settle bench; saturation_margin still at least 0.1 V at slow_cold.
     - settle_rise_fall 0.87 ns at worst (fast_hot; 0.41 ns at slow_cold), settle_margin 117.0 ns at worst (slow_cold), settle_hi 116.3 ns against 151.65 ns before. saturation_margin 0.145 V at slow_cold. Output compliance 0.00008% at slow_cold.
   * - DR-19
     - Built. Binary pair j is 2^j/16 of the unary width at the same L (0.7 um), so at a carry the pairs that turn on and off move the same charge; their last stages scale with them down to weight 4. The feedthrough MIMs were left out: with every pair scaled, their residue at a carry was small against the on-level landing that remains (failure notes).
     - glitch_stretch (5 pVs at 127 to 128, locked) and glitch_worst_stretch (tightened from 50 to 20 pVs), both stretch rows at tt; skew at most 20 ps at tt.
     - Fix built, stretch goals missed: glitch_stretch 28.6 pVs and glitch_worst_stretch 37.1 pVs (15 to 16) at tt, both in the pending list with four recorded attempts (failure notes, Cell node and switches). The changes of B0 alone read 2.0 to 5.5 pVs (51.7 pVs at 254 to 255 before). What is left is the gate that turns on landing on its driver's on level, lifted by its own charge for a few nanoseconds.
   * - DR-24
     - Built. No scaled device is under the kit's minimum: the last stage stops scaling at weight 4 (1 um and 0.375 um), B1 and B0 keep weight 4's last stage and make up its load with gate-only fingers whose source, drain and well are on AVDD (0.6 of the missing width), and gate-only devices on the buffer outputs make up 0.7 of the last stage a weight leaves out. The feedthrough MIMs that would have gone under 2.15 fF were not drawn at all. The driver stays one subcircuit with a weight parameter, drawable as one cell for each weight.
     - skew at tt (the sizes were chosen on a scratch deck of five drivers behind the kit's flip-flop, 8 ps at tt).
     - skew 7.6 ps at tt (24.3 ps back at 128 to 127, which no row holds).
   * - DR-26
     - Built for the cell node; open for the corner glitch goal. Both latch sides of the level shifter are now common-gate stages, so neither input direction waits for a DVDD PMOS, which had put the two directions 120 ps apart at slow_cold.
     - cell_move (at most 10 mV at every corner), from the crossing bench, whose outputs are now held at 0 and 1.8 V. ``make glitch-corners`` runs the glitch bench at slow_cold and fast_hot outside CI against 20 pVs and 40 ps, recorded in doc/glitch_corners.md.
     - cell_move -7.3 mV at worst (fast_hot with AVDD at 3.0 V; -5.8 mV at tt, -6.1 mV at slow_cold with AVDD at 3.6 V), against 64, 257 and 8 mV before at tt, fast_hot and slow_cold. ``make glitch-corners`` on commit 19ed9d1: 127 to 128 25.8 and 39.9 pVs, worst 33.9 and 50.4 pVs (15 to 16) at slow_cold and fast_hot, against 264 pVs worst at fast_hot before; skew 60 and 76 ps at slow_cold (goal 40 ps, missed) and 21 and 17 ps at fast_hot.

CPU ledger
----------

Before is the wall time of each run in the clean-clone CI run of commit ffde7e9 on 2026-12-26, whose total /usr/bin/time measured (261 CPU-min, 44 minutes on 8 cores). After is the same for the clean-clone CI run of commit ff7e3f4 on 2026-12-26 (``.ci/run`` with an empty HOME under /usr/bin/time, nothing else running on the machine): 127.7 CPU-min (7599.7 s user and 60.1 s system) and 22.9 minutes wall on 8 cores, SIGNOFF PASS on both configurations. Each run is one ngspice thread, so a run's wall time, read from the first and last file times of its folder, stands for its CPU time. The plan figures are the plan's (Alodac architecture, CPU ledger). No row, corner, mismatch sample or fault was dropped.

.. list-table::
   :header-rows: 1
   :widths: 20 14 10 10 46

   * - Runs
     - Count
     - Before CPU-min
     - After CPU-min
     - What changed
   * - linearity, both ranges a run
     - 3 corners x 8 samples
     - 67.9
     - 28.0
     - Three whole-core operating points a run (cells at code 0 in each range, code 255 in the 1.0 mA range as the check of their sum) in place of eight, on the probed core of DR-22.
   * - function
     - 3
     - 78.6
     - 24.6 (8.0, 8.5 and 8.1 minutes)
     - 8 clocked periods in 10.5 us in place of 47 in 25.5 us: codes 0, 83, 255 in the 1.0 mA range and 255, 0, 166, 255 in the 200 uA range, the clock stopped with code 255 held for 2 us after each RANGE edge. Every logic edge is drawn in 0.1 ns pieces, which every crossing needed (doc/crossings.md).
   * - settle
     - 3
     - 22.1
     - 10.0
     - 7.1 us in place of 7.5 us, a 50 ns step ceiling with a step guide after each code edge in place of the 2 ns print step as the ceiling.
   * - glitch
     - 1
     - 12.3
     - 11.7
     - A 20 ns step ceiling with a step guide through both clock edges of every period, in place of a 5 ns ceiling; clock from 2.5 us. Its ten code changes, each with its own clock period, are most of what it costs.
   * - crossing
     - 3
     - 15.1
     - 8.7
     - T7 and B0 toggled together, 6 edges in place of 10, 7.92 us in place of 9.05 us, a 100 ns step ceiling in place of 10 ns.
   * - supply
     - 1
     - 5.5
     - 3.0
     - A 20 ns step ceiling with the step guide in place of 2 ns; clock from 2.5 us.
   * - ratio
     - 3
     - 5.8
     - 5.3
     - Unchanged.
   * - drift
     - 3
     - 6.3
     - 5.1
     - One nested supply and temperature sweep a range, starting at the temperature its option names.
   * - compliance
     - 3
     - 4.7
     - 3.3
     - The inner nets are read at the last point of the 1.0 mA sweep, one operating point fewer.
   * - model
     - 3 corners x 4 samples, one run without mismatch
     - 25.6
     - 15.4
     - Whole-core deck of two operating points (cells at code 0 in each range) in place of four; the check of their sum is the linearity bench's, on the same netlist. The whole-core deck takes 35 to 65 s a run (about 10 CPU-min in all), the block deck 16 to 31 s.
   * - flow and logic
     - 1 each
     - 4.2
     - 1.2
     - The flow's core utilisation 25% in place of 30%, which spares the detailed router about two minutes (setup slack unchanged, hold slack 0.07 in place of 0.08 ns).
   * - faults
     - 3, 1 and 1 runs
     - 5.3
     - 3.3
     - The range-finger fault is aimed at the new row fs_lo_dc, one DC run at tt, in place of the ratio rows at three corners.
   * - drawn array's configuration: DRC, LVS, extraction, ratio at three corners, layout fault
     - 1
     - about 6
     - 6.2
     - Unchanged (DRC 0.5, LVS and extraction 1.1, ratio 5.1, layout fault 0.2).
   * - tests, rule script, venv and decoder build
     -
     -
     - about 1.5
     - Unchanged (pytest 33 s).
   * - whole make check
     -
     - 261, 44 minutes
     - 127.7, 22.9 minutes
     - Within the 130 CPU-min and 30 minutes that leave room for the modes and the drawn blocks under 180 CPU-min.

The configuration lists the benches longest first (function, settle, crossing, glitch, flow, logic, model, linearity, drift, compliance, ratio, supply), so the three function runs and the glitch run start at once, and no run passed 11.7 minutes. The run's CPU time over 8 cores is 16.0 minutes. The rest of the 22.9 minutes is the drawn array's configuration, which runs first and keeps at most three runs going for its 4.4 minutes, and the tail of the models configuration, whose last runs were the faults (105 s).

The margin to 130 CPU-min in this run is 2.3 CPU-min. A second clean-clone CI run, of commit 738f510 (the Makefile's list of built inputs and its test added), printed every figure identical and took 117.6 CPU-min and 21.5 minutes, its longest run again glitch at tt (11.2 minutes). A third, of commit 0825784 (a line before each long simulation and the new layout picture, no deck changed), gave the same 35 row figures in 123.7 CPU-min and 22.8 minutes, glitch at tt again the longest run (12.0 minutes). A fourth, of commit 1515e42, gave the same figures in 112.3 CPU-min and 20.3 minutes (glitch at tt 10.6 minutes); ``doc/run_times.tsv`` holds the time of each of its runs, written by ``scripts/run_times.py`` from that run's folder. The same decks (commit 255fd88) took 95.5 CPU-min and 17 minutes in the clean-clone run that Alodac architecture (CPU ledger) records, so the machine's speed on the day moves a whole run by about a quarter. Levers measured but not yet taken: the ratio bench's mesh-doubled run and the compliance bench's twin fingers could share operating points (about 2 and 1 CPU-min). The figures that another bench already simulates would save more if the locked rows were read there: the model rows from the linearity bench's whole-core cell currents at the same corners and samples (about 10 CPU-min, the model bench's whole-core deck), the settle rows from the function bench's full-scale steps (10.0), and the supply row from the function bench at a mid code (3.0). Each of those benches and figure names is locked, so they stay as they are.

The clean-clone CI run of commit bde1c35 (the driver change above, ``.ci/run`` with an empty HOME under /usr/bin/time, nothing else running) took 114.2 CPU-min (6790.5 s user and 61.6 s system) and 20.6 minutes wall on 8 cores, SIGNOFF PASS on both configurations, its longest run glitch at tt (11.3 minutes). The four new rows (settle_rise_fall, settle_margin, cell_move, skew) read figures of benches that run anyway and cost no run: the settle bench already ran at three corners, the crossing bench only gained two saved nodes and ideal sources in place of its loads, and the glitch bench already printed its skew. The model bench's switch deck now solves the array with its bias chain, which the driver needs for VONG and VBP, and its runs took 1.3 to 1.8 minutes a sample against 1.2 to 1.35 before. The settle and supply runs became shorter (2.5 to 3.1 and 2.2 minutes against 3.1 to 4.1 and 3.1). A second clean-clone CI run, of commit f09057e (a script and docs changed, no deck), gave every row figure identical in 18.1 minutes and 100.1 CPU-min, its longest run glitch at tt (9.8 minutes); ``doc/run_times.tsv`` holds each run of that one.

Row figures before and after
----------------------------

Every row of ``signoff/alodac.toml``, before in the clean-clone CI run of commit ffde7e9 and after in that of commit ff7e3f4 (worst over corners and samples, at the same corner unless the row says otherwise). The circuits did not change between the two. Benches whose simulation changed are marked.

.. list-table::
   :header-rows: 1
   :widths: 20 14 16 16 34

   * - Row
     - Bench
     - Before (ffde7e9)
     - After (ff7e3f4)
     - Why it moved
   * - inl_hi, inl_hi_stretch
     - linearity, changed
     - 0.119 LSB, slow_cold sample 5
     - 0.11944 LSB, slow_cold sample 5
     - Cell currents now from the 0 V sources at each CELL port, which carry the OUTN switch's current less its leakage (under 0.5 nA at fast_hot).
   * - inl_lo, inl_lo_stretch
     - linearity, changed
     - 0.320 LSB, slow_cold sample 1
     - 0.3203 LSB, slow_cold sample 1
     - As above.
   * - dnl_hi
     - linearity, changed
     - 0.072 LSB, slow_cold sample 7
     - 0.0725 LSB, slow_cold sample 7
     - As above.
   * - dnl_lo
     - linearity, changed
     - 0.176 LSB, slow_cold sample 2
     - 0.1759 LSB, slow_cold sample 2
     - As above.
   * - ratio
     - ratio
     - 4.9991 to 5.0001
     - 4.9991 to 5.0001
     - Not moved.
   * - drift_hi, drift_lo
     - drift, changed
     - 0.157% and 0.177%, fast_hot
     - 0.1566% and 0.1771%, fast_hot
     - Not moved; the sweep order changed the path of the operating points, not their solution.
   * - compliance_hi, compliance_lo
     - compliance, changed
     - 0.00004% and 0.00003%, slow_cold
     - 0.0000425% and 0.0000334%, slow_cold
     - Not moved.
   * - saturation_margin
     - compliance, changed
     - 0.146 V, slow_cold
     - 0.1458 V, slow_cold
     - Not moved; read at the last point of the sweep in place of a separate operating point at the same voltages.
   * - settle_hi
     - settle, changed
     - 151.6 ns, fast_hot
     - 151.65 ns, fast_hot
     - Not moved; the step guide reads the four settling times within 0.16 ns of a 1 ns step ceiling.
   * - settle_lo
     - settle, changed
     - 117.0 ns, slow_cold
     - 117.34 ns, slow_cold
     - The 200 uA steps start 2.05 us after the RANGE edge in place of 2.5 us, still outside the 2 us range-change budget, so the bias lines carry a little more of the range change.
   * - supply
     - supply, changed
     - 84.9 uA, tt
     - 84.894 uA, tt
     - Not moved.
   * - glitch_stretch (stretch)
     - glitch, changed
     - 23.9 pVs, tt
     - 23.087 pVs, tt
     - Time-step control: a 20 ns ceiling with the step guide through both clock edges of every period in place of a 5 ns ceiling. Skew 11.09 ps against 11.2 ps.
   * - glitch_worst_stretch (stretch)
     - glitch, changed
     - 50.4 pVs at 254 to 255, tt
     - 51.697 pVs at 254 to 255, tt
     - As above.
   * - function_fs_hi, function_fs_lo
     - function, changed
     - 993.2 and 198.6 uA, tt
     - 993.23 and 198.64 uA, tt
     - Not moved.
   * - function_codes
     - function, changed
     - 0 at every corner
     - 0 at every corner
     - The sequence judges 8 periods in place of 47 (DR-7's codes 1 to 128 are no longer clocked one by one); codes 83 and 166 move by at least 0.64 LSB for any one cell stuck on or off and any two binary cells swapped, as the function script's tests plant.
   * - range_recovery_to_lo
     - function, changed
     - 1.04 us, fast_hot
     - 1.0328 us, fast_hot
     - RANGE now changes with the clock stopped and code 255 held.
   * - range_recovery_to_hi
     - function, changed
     - 1.34 us, fast_hot
     - 1.3337 us, fast_hot
     - As above.
   * - model_hi
     - model, changed
     - 0.00036 LSB, fast_hot sample 1
     - 0.00019 LSB, fast_hot sample 1
     - The model's cells and the transistors' cells are both read at the CELL port now, so the OUTN switch's leakage no longer sits between them.
   * - model_lo
     - model, changed
     - 0.0016 LSB, fast_hot sample 2
     - 0.000035 LSB, fast_hot sample 1
     - As above.
   * - model_one_sample
     - model, changed
     - 0.00006 LSB, tt
     - 0.000059 LSB, tt
     - Not moved.
   * - logic_bench, logic_reset
     - logic
     - 0 of 3038, 0
     - 0, 0
     - Not moved.
   * - flow_setup, flow_hold, flow_route
     - flow, changed
     - 3.96 ns, 0.08 ns, 0
     - 3.96 ns, 0.07 ns, 0
     - Core utilisation 25% in place of 30%.
   * - crossing_flips
     - crossing, changed
     - 0 at every corner
     - 0 at every corner
     - T7 and B0 toggle together.
   * - rail_doubled, mesh_drop
     - ratio
     - 0.0027%; 0.015 to 0.027 mV
     - 0.0027%; 0.015 to 0.027 mV
     - Not moved.
   * - iref_pin
     - ratio
     - 0.728 V, tt
     - 0.7279 V, tt
     - Not moved.
   * - fs_lo_dc (new)
     - ratio
     -
     - 198.64 uA, tt
     - New row for the range-finger fault, which it caught at 595.9 uA (the ratio rows caught it before at 1.667).

The faults check of the same run caught all three planted faults: range_fingers_on_vcasc by fs_lo_dc (595.9 uA against 196 to 204 uA), switch_on_neighbour_cell by model_one_sample (10.6 LSB) and thermometer_at_least by logic_bench (5352 failed checks). The drawn array's configuration held its ratio at 4.9991 to 5.0001 with DRC 0 and LVS matched, and its layout fault was refused by LVS.
