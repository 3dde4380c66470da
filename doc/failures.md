# Design failures

Each failure met while building the first cut, with its cause and the fix that went in. The figures are from the schematic, in block benches that have since been dropped (they stood ideal sources in for the neighbouring blocks), single-bench runs (`make sim`) and scratch decks that were not kept, all run on 2026-12-25 while the first cut was built. They stand for the design as it was then, and the sign-off figures of the finished first cut are in the README.

## Circuits

**Plan's cascode-bias stack had no operating point.** The plan made VCASC from a source finger on VBP above a diode-connected cascode, sunk by IB2. Both ends of that stack set a current. At tt with VBP held at the replica's 2.422 V, 1, 12 and 13 fingers drove VCASC below VSS, and 14 fingers put the source finger in triode (V_SD - V_DSsat = -0.045 V). Fix: each generator is now a PMOS held in triode, gate on the generated node, in series with 13 diode-connected array cascodes at the array's density. Its V_SD (0.348 V at tt) is the V_SD of every array source finger.

**Kit wire elements refused in a listed cell.** The sign-off netlister stops on `Rparasitic` inside a listed cell ("has no .subckt Rparasitic"). Fix: wire resistances in the array are plain resistors with the metal temperature coefficient of the kit's `Rparasitic` (tc1 = 0.00353), and the IB2 and IB3 wires of the bias block were folded into their nets. The kit's `cparasitic` is accepted and stays.

**Operating point at -40 C never converged.** The whole circuit, and the array with its bias alone, ran for over 5 minutes in the first operating point at -40 C without an answer, while 27 C took 10 s. Fix: the simulator options carry `rshunt=1e12` (1 pA/V on every node, under 1e-5 of a finger's current) and `klu`. With either, the array converges in 12 to 14 s at -40 C.

**Junctions forward biased at the start of a transient.** Bench sources held CELL at 1.8 V, and the IREF source at 10 uA, while AVDD was still 0 V, so the cell drains conducted into the n-well and IREF rose to 17 V in the first operating point. Fix: these bench sources ramp with the supplies.

**VBP decoupling slowed the range change.** A 16 pF PMOS capacitor from VBP to AVDD made recovery after a RANGE edge slower (1.16 and 1.06 us against 0.99 and 0.89 us at tt), because the kick charge is restored through the replica's 0.3 mS over the larger capacitance. Fix: no capacitor was added. VBP is held by the 1275 source-finger gates, about 50 pF.

**PMOS bias mirror above the overdrive window.** The reference's cascode-bias mirror first ran at V_OV 0.38 V. Fix: widened to W/L 4, V_OV 0.26 V.

**Switch skew of about 180 ps.** The driver's two switch gates see one more DVDD inverter on one side, and on a falling input a latch NMOS still fights the latch until that inverter falls. Weakening the first inverter's PMOS made the skew depend strongly on the corner (52 to 683 ps with 1 um), so it was left at 2 um. The glitch stretch goal stays open; retiming after the level shifter is the likely fix.

**Cell node swung with the output voltage.** With the switch gates' on level at VSS, the switch on the high output sat in triode and the one on the low output in saturation, so a cell node moved by about 0.5 V whenever its cell changed output and dumped its charge on IOUTP whatever the cell's weight. Fix: the last stage of each driver pulls the on gate down to its own NMOS diode, held by a 0.75 uA bleed, instead of to VSS, and the switch L went from 0.4 to 0.6 um at the same W/L. A single on-level node shared by all drivers was not taken, because every gate that turns on dumps tens of fC into it and the kick moves every cell node on IOUTP together. The glitch bench at tt (commit c5cb23f) shows B0's cell node moving 66 mV at 0 to 1, against 540 mV before.

**On level capped by the crossing bench.** The crossing bench counts a switch gate as low only below 0.2 AVDD, and at ss, -40 C and 3.6 V the diode sits highest (0.673 V against 0.72 V, crossing bench at slow_cold, commit c5cb23f). This holds the on level near 0.54 V at tt and 0.34 V at ff, 125 C, below the 0.8 V that would keep the switch saturated at 1.8 V out at every corner. What is left shows at 254 to 255, where IOUTP sits at 1.78 V and the cell node still needs about 18 fC (34.8 pVs, the worst of the ten code changes). That gate threshold belonged to the first crossing bench. The crossing bench on the whole core judges the latches and the output current instead, so the cap no longer holds and the on level can be raised, which has not been tried yet.

**Switch skew of about 280 ps.** One shifter input came through one more inverter than the other (skew_ps 283 and 24.4 pVs at 127 to 128, 74.8 pVs back, glitch bench at tt on commit d289b6a). Feeding both latch NMOS from one inverter, one as a common-gate stage, did not hold, because the common-gate current loads that inverter and delays the release of the other side, which slows the latch's rise by up to 0.3 ns. Fix: two inverters in parallel from IN, one the common-gate source for the shp side and one the gate of the shn side, with their four widths searched on a scratch deck of two drivers fed by the kit's flip-flop (not kept). The glitch bench at tt then gives skew_ps 8.9 (25 ps back). The same scratch deck gives 120 ps at ss, -40 C and 77 ps at ff, 125 C, so the match holds at tt only.

**Gate feedthrough after the skew was matched.** With matched delay and the diode on level, 127 to 128 rose to 74 pVs (glitch bench at tt, commit 1966934), a net 40 fC on IOUTP. At mid-code one switch turns on to IOUTP and four turn off, so three switches' C_gd times the 2.76 V gate swing are left over. Coupling each output to the other gate of the same driver through a 5.7 fF MIM capacitor cut it to 18 pVs but left 43 to 50 pVs on the falling code changes (commit 24c13b6), because the gate that turns off rises about 1 ns after the one that turns on falls. Fix: each output is coupled to its own gate's inverse, the last stage's input, through 3.8 fF, which moves within 0.2 ns of the gate. The glitch bench at tt (commit c5cb23f) gives 9.1 pVs at 127 to 128, 14.5 pVs back, and 34.8 pVs at worst.

## Cell node and switches

These were met while building the tracking on level and the scaled binary drivers, on 2026-12-26. Scratch decks (not kept) ran the whole core with the extracted array: either every driver input driven by PWL sources, codes 127, 128 and 127 at 3.0, 3.5 and 4.0 us ("the PWL deck"), or the glitch deck through the register cut to 127, 128 and 127 at 2.5, 3.0 and 3.5 us ("the register deck", which reads 128 to 127 within 0.01 pVs of the glitch bench).

**What makes the 127 to 128 spike (the driver as released).** Each term was switched off in turn on the PWL deck at tt, areas at 127 to 128 and 128 to 127: as released 27.5 and 13.4 pVs; with no feedthrough MIM 88.8 and 71.6 pVs, so the switch gates' feedthrough is the largest raw charge and the MIM takes about 70% of it; with every on level held by an ideal 1.2 V source, so that no cell node moves with its output, 36.4 and 41.5 pVs, worse, since the gate swing falls from 2.76 to 2.1 V and the 3.8 fF MIM, sized for the larger swing, then over-cancels; with T7's input moved 50 to 60 ps so that the pair crossings meet, 24.0 and 13.7 pVs, so the skew is worth about 3.5 pVs; T7 alone (127 to 143) 47.1 and 41.9 pVs against B0 to B3 alone (127 to 112) 53.0 and 47.2 pVs, so at the carry the four full-size binary pairs move more charge than the one unary pair and what is left over is their difference.

**An NMOS diode can't hold the on level.** The on switch stays in saturation at 1.8 V out only if its source sits V_DSsat plus margin above 1.8 V, and its cascode stays in saturation only if the source sits V_DSsat plus margin below the cascode's source. DC runs of the whole core with the array's schematic (scratch decks, not kept) at code 255 with IOUTP held at 1.8 V put that window for the on gate at about 0.9 to 1.3 V at slow_cold, 0.9 to 1.5 V at tt, 1.1 to 1.8 V at fast_hot and 1.1 to 1.27 V at fast_hot with AVDD at 3.0 V, while the diode sat at 0.66, 0.54, 0.36 and 0.34 V (the switch's V_SD 0.23, 0.15, 0.09 and 0.06 V against V_DSsat 0.20, 0.24, 0.36 and 0.46 V). A diode at its zero-temperature-coefficient current (32 uA at W/L 4, DC runs of one device) reads 1.06 V slow and cold and 0.95 V fast and hot, still below the window fast and hot, and would cost 600 uA for 19 drivers. Fix: each driver's on level is a PMOS follower whose gate, VONG, comes from a chain in the bias block that copies one cell's on path upside down (the cascode's source level, a 0.4 V drop, a switch at its density, a follower at its density). The same DC runs give 0.96, 1.32, 1.70 and 1.12 V, with at least 0.14 V of saturation margin left on both the switch and the cascode, and the unary cell node moving 4.5 to 6.6 mV between 0 and 1.8 V out with the L 0.7 um switches that were kept (6 to 9 mV at L 0.6 um, where the crossing bench read -9.7 mV at fast_hot, too close to the 10 mV of cell_move).

**VONG shared by every driver.** Each follower couples its gate's landing kick into VONG through its C_gs. With no capacitor on VONG the PWL deck read 73 pVs at 127 to 128 (against 28 pVs with one). A 10 pF MIM to VSS settled much too slowly from the supply ramp, because the chain's triode device is near saturation at its 10 uA and can't pull more: VONG was 0.35 V at 3.8 us against 0.77 V settled. Fix: 2 pF to AVDD, so VONG starts high and IB4 pulls it down; on the PWL deck run 3 us longer, 2 pF and 5 pF read the same 28 pVs, and VONG is within 10 mV by 2.5 us and 1 mV by 3.5 us.

**A RANGE edge moved every on level.** With the chain's triode gate on VCASC, the settle bench at fast_hot gave the 200 uA rise 125.5 ns against a 116.1 ns fall: 2 us after RANGE fell, VONG was still 0.1 V low and rising, and every cell node followed it, 19 cells of about 0.7 pF each. Fix: the triode's gate is VGO, a copy of VCASC from its own small generator on IB5, which no array gate loads and no RANGE edge kicks. The same bench then gives 115.4 and 116.1 ns.

**Scaled binary drivers ran early, then late.** With the switch pair and last stage scaled and the buffers fixed, B0 to B3 crossed 30 to 140 ps before T7 (PWL deck), since a buffer loaded by a smaller last stage is faster. Scaling the buffers too, at the kit's 0.30 um and a longer L below weight 16, made B0 and B1 800 ps late, as the longer channels load the latch. Fix: buffers the same in every driver, gate-only devices on their outputs making up 0.7 of the last stage that a weight leaves out (1.0 left the binaries 31 ps late, none 60 to 110 ps early), and below weight 4, gate-only fingers on AVDD making up 0.6 of the switch width that weight 4's last stage expects. A scratch deck of five drivers fed by the kit's flip-flop (not kept) then gives 8 ps at tt.

**The two input directions drifted apart at the corners.** The shn side of the level shifter was pulled by a common-source NMOS on an inverter's output, so one direction waited for a DVDD PMOS and the other for an NMOS: on the flip-flop deck the two directions were 120 ps apart at slow_cold and 100 ps the other way at fast_hot, so a carry, where the unary cell and the binary cells move in opposite directions, had that much skew. Fix: both sides are common-gate stages whose sources fall, shp from the inverter and shn from IN itself, and the inverter's NMOS (4 um) sets the tt balance. The flip-flop deck gives 8, 67 and 24 ps at tt, slow_cold and fast_hot.

**What is left of the glitch.** On the register deck the new driver with L 0.6 um switches reads 28.9 and 16.0 pVs, and the glitch bench at tt read 25.6 pVs at 127 to 128 and 34.9 pVs at worst (15 to 16); with the L 0.7 um switches that were kept for cell_move margin (see the switch pair's comment), 28.6 and 37.1 pVs. The 5 and 20 pVs stretch goals are not met. The same deck with one change each: feedthrough MIMs scaled to every weight 27.6 and 14.2 pVs; followers three times wider 28.7 and 13.2 pVs; switches of L 0.45 um at the same W/L 25.9 and 9.9 pVs; every on level an ideal source 22.1 and 13.6 pVs. Waveforms of the deck show why: the gate that turns on lands on its driver's on level, which its own charge lifts by 0.25 to 0.45 V and which decays over about 5 ns, and the cell node rises about 50 mV with it; with an ideal on level the cell node instead dips about 40 mV while both gates sit low. Either way about C_cell times that move leaves the output while the load settles. No fix yet.

## Benches and scripts

**The glitch script's gate crossings assumed an on level near VSS.** It took half of each gate's swing as half of its highest voltage. With the on level at 1.0 to 1.7 V that level sat near the bottom of the swing, so a pair's crossing time was read early and differently for each weight. Fix: half the swing between the gate's lowest and highest voltage within the code change, with the unchanged tests passing.

**The glitch bench's cell move read the bias still settling.** B0's cell node at 0 to 1 was taken as the level after the change less the level before it, and VONG was still settling from the supply ramp at 2.5 to 3 us, so the figure read -19.2 mV (glitch bench at tt, working tree before 19ed9d1) where DC runs gave about 6 mV. Fix: the level on IOUTP against the mean of the levels before and after it on IOUTN, in the glitch script and in the crossing bench's cell_move, with a test that a steady drift cancels.

**make glitch-corners stopped on a missed row.** `signoff sim` exits non-zero when a row that the bench reads is missed at the corner asked for, and the skew row holds 20 ps at tt, so the first run of the target (commit 19ed9d1) stopped with "signoff sim failed at slow_cold, fast_hot" although both runs had printed every figure. Fix: a run counts as run when it printed its figures and no row went unmeasured; the runs go through the crossing script's runner, which records each run's exit and commit, and the note can be written again from logged runs with --no-run.

**A stale probed core stopped the linearity bench.** After the reference gained ports, `signoff sim ... linearity` run by hand read build/generated/alodac_core_probed.sp from before the change ("too few nodes: xref ... alodac_ref" in all 8 samples). `make sim`, `make check` and CI build it first, so only a hand-run sim saw it. Fix: none in the project; run `make generated` (or use `make sim`) after a change to alodac_core.

**Glitch bench too slow for ten code changes.** The first-cut glitch deck took more than 11 CPU-min for 3.8 us at tt, because its 0.5 ns print step also capped the time step. Fix: the deck gives the transient a 5 ns largest step, and the 9.3 us of ten measured code changes take 10 CPU-min at tt.

**Whole-circuit code sweep too slow.** A `.dc` sweep over the codes needed gmin stepping at every code, because each code flips driver latches, at 14 to 24 s a code: about 2 to 3 hours for one sample of both ranges. Fix: the linearity bench takes the 19 cell currents from the transistors at code 0 and builds the codes from them, which holds because the array always carries its whole current whatever the code. Codes 0, 127, 128 and 255 of each range are also solved as the whole circuit, and the script refuses a run where they differ from the sum of their cells by more than 0.1 LSB.

**Figures from measure statements.** `meas` prints its own name and value, which the sign-off takes as figures. Fix: bench figures are computed with `let` and printed with `echo` where only the final figure is wanted.

**Yosys left the register outputs undriven.** `check -assert` failed with "T/B used but has no driver" because the mapped flip-flops were unknown cells. Fix: the synthesis script reads the Liberty file with `read_liberty -lib` first.

**A `<` inside a control-section `let` was read as a redirection.** Fix: the comparisons use `lt` and `gt`.

**The function script took the supply ramp for a RANGE edge.** RANGE starts high, so it rises with DVDD over the first microsecond, and the script counted that rise as a range change and refused the run ("the code moved during the wait after the RANGE edge at 0.50 us"). Fix: only RANGE edges after the first clock edge count, and the script's test record now ramps RANGE with the supply as the bench does.

**The crossing row was refused before it ran.** The sign-off requires a deck to use `{vdd}` where a row runs at the corners, and the crossing bench sets AVDD to 6.6 V less the corner's supply. Fix: the row states in its reason that the bench crosses the supply on purpose.

**The compliance bench read devices inside the array.** It took V_SD and V_DSsat as `@n.xdut.xarray...[vds]` and `[vdss]`. Once the array is drawn, benches simulate its extracted netlist, which is flat with renumbered devices, so these probes would stop ngspice and the compliance figures would never be printed. Fix: V_SD comes from the array's inner nets (source piece AVDDk against the finger's drain net), and V_DSsat from twin fingers placed in the bench and biased at the same gate, well, source and drain voltages. The compliance figures are printed before any inner net is probed. At slow_cold on the schematic the figures did not move beyond 30 uV (signoff sim compliance, slow_cold, before on d289b6a and after on commit f04378f).

**The compliance bench called a range finger the main finger.** Finger 0 of a unit was read as the main finger, but the unit now has the main finger in the middle (finger 2, cascode on VCASC) between its four range fingers. Fix: the bench reads finger 2 as the main finger and finger 1 as the range finger.

**`alter` from a vector left the twin sources at 0 V.** In a scratch deck, `alter v2 dc=mid` with a vector of an earlier plot, and vectors written as `const.mid`, printed "no such vector" and "Cannot alter parameters" and went on with the source unchanged. Fix: each voltage is copied into a control variable (`set mid = "$&mid"`) and the source is altered from that variable.

**The LU.b reach could pass 20 um by a nanometre.** The disk that grows each substrate tie rounded its vertices down, which moves the vertices in the third quadrant outwards. Fix: vertices are truncated toward the centre, so the reach is never above 20 um.

**One mismatch sample refused by the single-bench command.** `signoff sim ... linearity --samples 1` stops with "--samples 0, or 2 or more". Fix: the datasheet's linearity run takes two samples and plots sample 1.

**Last settle step ran past the record.** The datasheet's settle plot took each step's settled level one full period after its edge, but the 200 uA fall at 8.5 us has only 500 ns of record, and the level window ran out at 9.0005 us. Fix: the window ends at the end of the record, as the settle measurement does.

**The main job stopped on a fresh clone.** Since the array was drawn, the function bench simulates its extracted layout, but `make` (the `all` target) built only the venv and the decoder, so on a fresh clone the sign-off stopped at once for want of build/layout/alodac_array.gds. `make sim` and `make check` built it, so CI and every work tree passed. Cause: each target listed its own inputs. Fix: one list of built inputs for `all`, `sim`, `crossings` and `check`, and a test that dry-runs `make` and `make sim` as on an empty tree and finds every built input of the function bench made before the bench runs (DR-28).

**A dry run of the whole check ran the sign-off.** `make -n check`, meant to list what the check would run, started `signoff run` on the drawn array's configuration, because make carries out every recipe line that names `$(MAKE)` even in a dry run, and the check's line called the layout rules through a second make in the same line as the sign-off loop (stopped by hand after a few seconds, work tree of commit 8c9034c). Fix: the check calls the rule script directly, and `make -n -B check` now only prints.

**The layout picture unreadable at the datasheet's width.** The first picture was KLayout's own view of the whole array at 640 by 620 pixels with the kit's layer colours on black: every layer at once, the column straps' names run together along the top edge, and no legend, scale, unit or slot plan. Fix: the layout script draws its own picture at 640 pixels wide on white, from a copy of the layout with a tag on every slot naming its cell, a legend of the eight layers shown, a scale bar under each view, and one unit magnified 16 times with its fingers, cascodes, gate lines and tracks named. KLayout's own text font has capitals only.

## Drawn array

**Replica drains shorted VBP to the well.** The first layout had 50 Metal1 spacing errors (M1.b) and LVS found the ports WELL and VBP shorted. Each replica finger's cascode drain came down to the VBP line on its own Metal1 strip, which lands right above the next finger's source strip, and in a dummy finger that strip is raised to its gate pad and tied to WELL. Fix: the replica drain jogs left above the next finger before it drops to its Via1 on VBP. DRC and LVS then passed (signoff run of signoff/alodac_array.toml, drc and lvs, on the layout script of commit 71efb03).

**CELL nets above 1 pF.** With 19 CELL tracks at 0.25 um spacing, the extraction gave 1.26 to 1.35 pF a unary cell, about 0.58 pF of it to each neighbouring track. Fix: 0.45 um spacing (0.65 um pitch), which gives 0.60 to 0.83 pF a unary cell and 0.11 to 0.26 pF a binary one, for 20% more array height (`signoff extract` of the array on 2026-12-25, capacitances summed per net by hand from the netlist).

**VBP coupling to the CELL tracks over budget.** The same extraction gave 55.7 fF from all CELL nets into VBP against 50 fF, mostly at the first and last tracks of the rows next to the dummy rows, whose gate lines served nothing. Fix: the dummy rows carry no gate lines and every line stops one finger short of the CELL buses, which gave 48.3 fF.

**Ratio row judged on the schematic in the array's configuration.** With the reference, bias, range switch and drivers listed as cells without layouts, the sign-off judged the ratio "met on the schematic" and failed the row. Fix: the drawn array's configuration lists the array alone, and the ratio bench includes the schematic blocks around it itself.

**Compliance probes not found on the extracted array.** `v(xdut.xarray.xu1_8.m2)` was "not available" in the extracted run at slow_cold, because the flat netlist names that net `xu1_8_m2`, and the four range fingers of a unit are interchangeable, so their drain nets get no name at all. Fix: the main finger and the replica are read by their flat names, and the range finger from a twin stack in the bench at the array's VBP, VCASR, supply piece and cell node. On the extracted array at slow_cold the margins came out at 0.146, 0.146 and 0.146 V (signoff sim compliance, slow_cold, commit 0feeff5).

**The planted ratio fault no longer applied.** The fault edited one instance line of the array's schematic, which had changed once the array got its column supply pieces, and once the array is drawn that schematic is only LVS's reference. Fix: the fault is a slip in the shared slot plan, and its build remakes the layout, the schematic and the mesh together.

**A geometry script can't be a sign-off bench.** A command bench must read the extracted netlist, and the sign-off refused the rule script's figures ("never read $SIGNOFF_NETLIST, so its figures are not this circuit's"). Fix: `make check` runs the rule script beside the sign-off and fails on any violation, and the pending list says so with a `tool:` row.

## Crossing runs

The entries below were met while the crossing bench was moved onto the whole analog core and the crossing runs were added. Their figures name the run that gave them.

**Crossing bench stood ideal sources in for the array.** The first crossing bench drove one driver and the range switch alone. VBP was held by a voltage source, the unary cell was an ideal 62.7 uA source and VCASR was a 6 pF capacitor, so neither block saw the real array as its next stage, and only the switch gates and VCASR were judged. Fix: the bench runs `alodac_core` whole with both loads, and judges the output current after every toggle against the same run's held-code line, as well as the level-shifter latches and VCASR.

**Crossing bench over its CPU budget.** The deck's 2 ns print step is also ngspice's step limit, and the whole core took 9.7 CPU-min at tt (signoff sim crossing, tt, commit 7d0ab0b). Fix: a 10 ns step limit, 5.0 CPU-min with every figure within 0.002 LSB of the 2 ns run (plain ngspice on the same deck at tt).

**State before the first toggle judged on the toggle itself.** The crossing script judged the first state at the instant of the next edge, so its own test record read the T7 latch mid-flip and counted a miss. Fix: no state is judged within 10 ns of the next edge.

**Function bench over its CPU budget.** On the extracted array the function bench took 32 CPU-min at tt (signoff sim function, tt, commit 0feeff5), against about 12 in the plan's ledger. Dropping the array's 11,487 coupling and ground capacitors from a 4 us cut of the same deck saved only 6%, and the schematic array was 9% faster, so the time goes to the whole circuit's switching at every clock edge rather than to the extraction. A looser reltol of 1e-3 with a 20 ns step ceiling halved the cut, but the whole run stopped at 19.3 us on a timestep too small at node rst_n (signoff sim function, tt, commit 39b28ce). Fix: none yet. The bench stays at reltol 1e-4 and the CPU ledger carries its measured time.

**Glitch areas grew on the extracted array.** The driver met its skew budget and brought 127 to 128 down to 9.1 pVs and the worst of the ten transitions to 34.8 pVs on the schematic array (signoff sim glitch, tt, commit c5cb23f). With the array extracted, each CELL net carries 0.1 to 0.8 pF of track, and the same bench read 23.9 and 50.4 pVs (CI run of commit 3afa25f), against the 5 and 50 pVs stretch rows. Fix: none yet. A higher on level, which holds the switch on the high output in saturation, is the next step, now that the crossing bench judges the latches rather than a gate threshold.

**Linearity bench slower with the new driver.** A linearity run at tt took 3.1 CPU-min with the schematic array and 3.6 with the extracted one, against 1.1 to 1.4 on the first cut, and every operating point now starts dynamic gmin stepping. A nodeset of 0.5 V on the drivers' on-level nodes did not remove the stepping. Fix: none yet, listed in the pending list with the CI run's time.

## CI time

These entries record the attempts on the CI run's CPU time. Plain ngspice runs are on one thread, on decks written by `signoff sim` at tt for commit 9c1bda6 (linearity) and 39b28ce (function, whose circuits are unchanged since apart from comments).

**Whole-core operating points need gmin stepping whatever their start.** A direct Newton solve of the whole core did not converge in 1000 iterations. Nodesets did not help on the whole core, although they do on its parts: the reference, bias and range switch with the array fall from 193 to 59 iterations with their nodes set, and one driver alone from 219 to 22 with its CELL node and on level set. A `.dc` sweep over the eight range and code points still gmin stepped at every point (161 s). Source stepping and the pseudo-transient operating point took more iterations (1877 and 916 against 677 for the first point). Fix: the linearity bench skips the direct try (`noopiter`), which took a run from 193 s to 164 s with the same eight output files, bit for bit. The cost that remains is about 600 to 850 iterations a point at about 23 ms each, nearly all of it in evaluating the array's devices.

**Function bench with trapezoidal integration.** At reltol 1e-3 with trapezoidal integration the whole 25.5 us ran in 849 s against about 1700 s at reltol 1e-4 with gear (472 s for the first 7 us), but 20 periods were 11 to 31 LSB off their line (a driver left part way between its outputs from 4.5 us on), so the looser integration changed what the latches did. At reltol 1e-3 with gear the run stopped again on a timestep too small at rst_n, this time at 14.75 us. Not taken: the bench stays at reltol 1e-4 with gear.

**Function bench with a 20 ns step ceiling.** At reltol 1e-4 with gear, a 20 ns ceiling in place of the 5 ns print step ran the whole 25.5 us in 1335 s against about 1700 s (472 s for the first 7 us at 5 ns), with code_errors 0 and full scales of 993.23 and 198.64 uA, as in the CI run of 3afa25f, and recoveries of 0.703 and 1.201 us, against 0.71 and 1.20 us from the datasheet's range-change deck at tt (no 5 ns run of the whole function deck at tt was kept to compare with). Taken. The function bench still takes more than twice the 12 CPU-min a corner that the plan's ledger gave it, since about 10,000 time points of the whole circuit cost about 130 ms each.

**Function deck stopped at a clock edge with AVDD at 3.6 V.** At slow_cold with AVDD at 3.6 V (and at tt with 3.6 V in the release review's runs) the function deck stopped with "timestep too small" at a clock edge, first at rst_n and, once rst_n and clk carried 50 fF each, at iref. A 4.5 us scratch deck of the same generator (codes 0, 255, 0, 255, 0 in the 1.0 mA range, plain ngspice, one thread) reproduced it at the first full-scale rise at 2.5 us, with the step cut to 2.5e-20 s while every earlier point had converged. More Newton iterations a point (itl4=40) changed nothing. A 5 ns or 10 ns step ceiling ran the deck to its end (1937 and 1636 time points against 1453 for the 20 ns ceiling at tt), and so did the 20 ns ceiling with one PWL corner 5 ns or 1 ns ahead of every rising clock edge (1553 and 1561 points). Fix: the generator puts a corner 5 ns ahead of every edge of every logic input, so no long step lands on an edge. The whole new function deck then ran to its end at slow_cold with 3.6 V (`signoff sim ... function --corner slow_cold --at vdd=3.6` on dd92bb6's deck). The crossing runs hold the case for every whole-circuit transient.

**Decks with the decoder stopped inside an input edge.** The crossing runs on commit 6c0404b ran the function deck (with its corner 5 ns ahead of every edge) to its end at seven crossings, but at fast_hot with -40 C it stopped at 6.5003 us, 0.3 ns into the clock edge that takes code 166, with the step cut to 2.5e-20 s and the trouble at iref. The glitch deck stopped the same way 0.3 ns into a falling clock edge at slow_cold with AVDD 3.6 V and DVDD 1.32 V, and the supply deck at slow_cold with 3.6 V on the supply ramp (0.59 us) and at 125 C at a clock edge. Only decks with the decoder stopped. Plain ngspice runs of the stopped function deck cut at 6.6 us stopped at the same 6.5003 us with a 5 ns step ceiling, with gmin 1e-11, with abstol 1e-10 and vntol 1e-5, with itl4 200, and with the Sparse solver in place of KLU, and a dump of every node at the last accepted points showed nothing out of place. Trapezoidal integration ran it through, but stopped the function deck at another crossing (slow_cold, 3.6 V, DVDD 1.32 V, 6.0003 us). Corners 0.1 ns apart through that one clock edge ran it through (and 0.05 ns apart too). Fix: every logic edge of the function deck is drawn in 0.1 ns pieces followed by corners at 1.2, 1.5, 2 and 3 ns, and the glitch and supply decks get the same corners from a repeating guide, with a 20 ns step ceiling in place of 50 ns through their supply ramp. All three stopped runs then ran to their end, and so did the function deck at slow_cold with 3.6 V and DVDD 1.32 V. It costs the function deck 3233 time points at tt against 2371 (461 s against 383 s with other runs sharing the machine), with the same full scales and code errors and recoveries within 0.01 ns.

**Function sequence cut.** The sequence of 47 clocked periods (25.5 us) switched each cell once, on in the 1.0 mA range and off in the 200 uA range, and clocked the codes through both 2.5 us RANGE waits. A first cut with four codes in each range (0, 83, 165, 255) and the clock stopped with code 255 held for 2 us after each RANGE edge ran 11 clocked periods in 11.5 us: 2816 time points and 637 s at tt, with 993.23 and 198.64 uA, 0 codes missed and recoveries of 0.702 and 1.201 us, as the 25.5 us deck gave. The clock edges alone cost about 32 time points each and a code change about 140, so every clocked period costs about 250 points. Fix: one code between 0 and 255 in each range (83 and 166), chosen so that any one cell stuck on or off, and any two binary cells swapped, moves a judged code by at least 0.64 LSB (the function script's tests plant each case), the first edge at 2.5 us once the bias has settled, and the last period closed by the end of the record instead of a clock edge: 8 periods in 10.5 us, 2371 points and 383 s at tt with the same full scales and recoveries of 0.702 and 1.201 us (signoff sim function at tt, with other simulations sharing the machine).

**Function deck with a looser truncation tolerance.** With `.option trtol=20` the 8-period deck took 1801 points and 340 s at tt, its settled codes within 0.0001 LSB of the default's and its recoveries 0.698 and 1.201 us, and a scratch deck of the same generator ran to its end with it at slow_cold and 3.6 V. In the crossing runs on commit 4bff193, though, three of the eight function runs stopped with "timestep too small": fast_hot at -40 C with DVDD 1.32 V at 6.5 us (iref) and with DVDD 1.08 V at 0.44 us on the supply ramp (iref), and slow_cold at 3.6 V with DVDD 1.32 V at 6.0 us (rst_n), each within a nanosecond of an input edge or on the ramp. Not taken: the function and crossing decks keep the default tolerance, and those crossing runs were made again on the final decks.

**Function deck at reltol 1e-3.** A deck-level `.option reltol=1e-3` halved the function deck at tt (1521 points, 330 s) with settled codes within 0.0002 LSB of the 1e-4 run and recoveries of 0.691 and 1.202 us, but at slow_cold with AVDD at 3.6 V it stopped with "timestep too small" at iref at 0.63 us, on the supply ramp. Not taken: the deck stays at the 1e-4 of every other bench.

**Gmin stepping tuned.** The whole core's first operating point took 793 Newton iterations at tt with the default gmin factor of 10, and 352 to 676 with factors from 1.5 to 1000, but at slow_cold and fast_hot (two points each, code 255 in both ranges) a factor of 3 took 682 and 1169 iterations against 1485 and 772, and a factor of 2 1565 and 962. The count follows no trend, so no factor was taken. A `.dc` sweep of RANGE over 13 points still gmin stepped where the range switch's latch flipped (1100 to 1400 iterations for the sweep). Classic stepping (gminsteps=5) took 2168 iterations.

**Cell and replica currents read inside the blocks.** The linearity and model decks read each cell current as the drain current of the OUTN switch inside its driver, and the replica current from four devices inside the reference. Once either block is drawn, its extracted netlist is flat with renumbered devices, and those reads would stop ngspice. Fix: a generator (`alodac_meas/probed.py`) writes alodac_core with a 0 V source in series with every driver's CELL port and one between VBP and the reference's IB1 port, with every instance, name and order kept for the same mismatch draw. At tt and slow_cold every linearity and model figure stayed within 1.2e-6 LSB. At fast_hot the current into a driver's CELL port is 0.31 to 0.42 nA below its OUTN switch current, so DNL moved by up to 1.6e-3 LSB and the model's INL difference fell from 3.5e-4 to 1.9e-4 LSB (1.0 mA range) and from 1.6e-3 to 3.6e-5 LSB (200 uA range). The new cell currents miss the whole-circuit codes 127, 128 and 255 by less than the old ones did (signoff sim linearity and model, two samples at each corner, before and after).

**Six whole-code checks a linearity run.** Each run solved codes 127, 128 and 255 in both ranges as the whole core, 8 operating points a run with the cells. Fix: one check, code 255 in the 1.0 mA range, which steers every cell through its other switch, so 3 operating points a run: 52 to 88 s of ngspice a run against 138 to 189 s. The 200 uA range has no whole-code check now and prints no sum error. The model bench's whole-core deck went from 4 operating points to the same 3.

**Step ceiling and step guides.** The settle bench's 2 ns print step was also ngspice's step ceiling (4401 time points at tt). A 20 or 50 ns ceiling alone read the 1.0 mA rise 2.3 ns short of a 1 ns ceiling, and trtol=1 with a 50 ns ceiling 0.7 ns short. Fix: a 50 ns ceiling with a PWL source whose corners every 1 to 20 ns after each code edge are breakpoints, which ngspice lands on and cuts its step after: 1484 points and the four settling times within 0.16 ns of the 1 ns ceiling. The glitch bench needs the same guide in every clock period, since a 50 ns ceiling alone read areas up to 5.5 pVs high. A guide whose repeat wrapped exactly at a clock edge stopped the glitch run on a timestep too small, so its period starts 100 ns before the edge. The supply and crossing benches read settled levels and take 50 and 100 ns ceilings with no guide.

**Edges cost Newton iterations, not time points.** After the step ceilings were raised, the four benches above still took about two thirds of their former CPU time, not a third. The supply ramp and the bias start-up to 3 us cost about 1580 iterations in every run, and each level-shifter edge about 460, whether one driver or all 19 switch. Fix: the crossing bench toggles T7 and B0 together, 6 edges in place of 10 (136 s at tt against 259 s), and its script judges inputs that move within 2 ns of each other as one change.

**The sign-off refused a nested temperature sweep.** The drift bench swept -40 and 125 C as the outer variable of one `.dc` a range, which goes on from its last point and needs fewer gmin steps than a new operating point at each temperature (989 against about 1790 iterations a range at tt, the same currents within 2e-7). The log then named only 27 C, and the sign-off stopped the slow_cold and fast_hot runs ("the deck ran at 27 C, not -40 C"). Fix: each nested sweep starts at the temperature its option names, -40 C in the 1.0 mA range and 125 C in the 200 uA range, and the script takes the rows in that order and refuses a run whose cold V(IREF) is not above its hot one.

**The whole CI run over its CPU ledger.** The clean-clone CI run of ffde7e9 took 261 CPU-min and 44 minutes on 8 cores, and the pending list called it out of reach while the function, linearity and model benches were cut only by integration settings. Cause: CPU time is bought by simulated microseconds of the whole core and by its operating points, and the benches carried more of both than their rows read. Fix: the cuts in the entries above (the function sequence, one whole-code check a linearity run, two whole-core operating points a model run, step guides, fewer edges, a nested drift sweep, one compliance operating point fewer, the longest benches first). The clean-clone CI run of ff7e3f4 with an empty HOME took 127.7 CPU-min and 22.9 minutes (/usr/bin/time), with every row, corner, sample and fault kept.

## Logic and flow

**Every check after the first unknown counted as failed.** The logic bench's first run counted 3038 failures in 3038 checks, each reported as "unknown" while T and B printed as known values. Icarus 13 keeps the first answer of `$isunknown` inside an automatic task, and the first check saw the register before reset. Fix: both benches find X and Z by comparison (`^{t, b} === 1'bx`, and each bit against 0 and 1), and a deliberate slip in each of the decoder's compare, its B path and its reset was caught by the benches afterwards (Icarus runs on scratch copies, not kept).

**Register unknown at the first check.** The bench declared RST_N as 0, so it never fell and the asynchronous reset never acted before the first clock edge. Fix: RST_N starts unknown and falls at time 0, as at power-up.

**Characterisation path refused by Icarus.** Passing the bench's string parameter on to the model's `CELLS` stopped elaboration with "Unable to bind variable". Icarus passes a string parameter on only as a literal. Fix: the file name is a macro (`CELLS_FILE`), used by both the bench and the model instance.

**Slack read from the wrong path.** The first slack script took the first path of `find_timing_paths -group_path_count 1` at each corner and read 398.6 ns of setup slack at slow, which is an input path. `report_checks` at the same corner showed 3.96 ns on the output path T[7]. Fix: the script writes `report_checks` with five paths a group at each corner, and `alodac_meas.flow` takes the least slack in each report.

**The flow used every core.** The first flow run took 2.7 minutes and 7.5 CPU-min (scripts/flow_decoder.sh by hand, timed by the shell), since the stock flow runs OpenROAD on every core and the detailed router spent most of it. Fix: the script sets NUM_CORES to 1, which gave 3.6 CPU-min (3.6 minutes wall) for the same figures (scripts/flow_decoder.sh run by hand on commit 8dac570, timed by the shell).

## Model

**The model bench's decks found no transistor model.** A command bench gets the kit header and the cell netlist but no `.spiceinit`, so ngspice ignored the PSP cards ("Unknown model type psp103va") and stopped on the first MOS instance. Fix: the model script writes a `.spiceinit` that loads the kit's OSDI files into its run folder before each deck.

**Icarus could not pass a string parameter down.** A testbench parameter handed to the model's `CELLS` parameter stopped elaboration with "Unable to bind variable" (Icarus 13, also in a two-module scratch file). Fix: the testbench keeps the model's default file name, and the script writes `alodac_cells.txt` into the folder where the model runs.

**Fewer whole-core operating points by sweeping the code.** A `.dc` sweep of the code from 0 to 255 in one step, meant to reuse the code-0 solution, needed gmin stepping again and was still stepping in the 200 uA range after more than three minutes, against 100 s for the four separate operating points (scratch decks at tt, not kept). Nodesets for every driver latch at code 0 made one operating point slower, 59 s against 27 s. Fix: none taken, the bench keeps four whole-core operating points (code 0 and code 255 in each range).

**A project row can't hold one mismatch sample.** The sign-off refuses `samples = 1` ("needs samples, 2 or more"). Fix: the row that the model fault aims at, model_one_sample, reads the same figure in a run without mismatch at tt.

**The block sweep kept one point at fast_hot.** The held cell voltage is swept in one step from its value at 0 V out to its value at full-scale out, each written with six decimals. In the run without mismatch at fast_hot (cell node swing 135 mV) the rounded step came out longer than the rounded span, ngspice solved only the first point, and the script refused the run ("1 rows, at least 2 needed", signoff sim model, fast_hot, commit 219b0d3). Fix: the step is cut 1 ppm short of the rounded span and written with nine decimals, with a test in both directions.

**The yield script's first samples all failed.** Run from the project root with a relative run folder, the model script handed ngspice a relative deck path while starting it inside that folder, so every deck was missing ("model_switch.sp: No such file", `scripts/model_yield.py --corners tt --samples 4`). The bench itself was not hit, because the sign-off gives an absolute run folder. Fix: the script makes the run folder absolute before it starts ngspice or the model, and the yield script retries a sample whose record holds an error.
