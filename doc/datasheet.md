# Alodac datasheet

Alodac is an 8-bit current-steering DAC macro for IHP SG13G2. It sources 0 to 1.0 mA or 0 to 200 uA into a grounded load, chosen by the static pin RANGE, and steers the complement of the code to a second output. It is meant as a setpoint and sensor-excitation DAC in industrial and automotive mixed-signal parts. The analog core runs from AVDD of 3.0 to 3.6 V and the code register from 1.2 V logic (DVDD), over -40 to 125 C. Full scale is set by a 10 uA reference current and is not trimmed.

The array is segmented. Four unary MSBs drive 15 cells of 16 units each, and four binary LSBs drive cells of 1, 2, 4 and 8 units, so 255 units in all. A code is registered on the rising CLK edge and steers each cell to IOUTP or IOUTN through its own PMOS switch pair.

## Range technique

Every unit is one PMOS source finger plus four range fingers of the same size, all at the same overdrive (designed for 0.2 V) and all biased from the same gate line VBP. Each finger has its own identical cascode. In the 1.0 mA range all five cascodes are on. In the 200 uA range the range switch pulls the four range cascodes' gates (VCASR) to AVDD and leaves the single finger's cascode on VCASC.

The range is therefore changed by conducting width alone. The gate bias, the overdrive and the drain stack of every finger that conducts are the same in both ranges, so matching, saturation margin and drift stay alike between ranges, and the ratio of the two full scales is set by geometry. The reference current does not change with the range. The unit finger carries 0.784 uA, which gives an LSB of 3.92 uA in the 1.0 mA range and 0.784 uA in the 200 uA range.

## Pins

| Pin | Direction | Domain | Function |
|---|---|---|---|
| AVDD | supply | 3.0 to 3.6 V | analog supply, joined to the array's 16 column supply pieces by the feed at the level above |
| DVDD | supply | 1.2 V | logic supply of the code register and the inputs of the level shifters |
| VSS | ground | | one ground for both supplies |
| IREF | input | AVDD | 10 uA reference current, driven into the pin and sunk to VSS by the reference mirror |
| RANGE | input | DVDD | static, high selects 1.0 mA full scale and low 200 uA |
| D[7:0] | input | DVDD | code, straight binary |
| CLK | input | DVDD | code clock, 2 MS/s, the code is taken on the rising edge |
| RST_N | input | DVDD | asynchronous reset, active low, clears the register to code 0 |
| IOUTP | output | AVDD | code x LSB |
| IOUTN | output | AVDD | (255 - code) x LSB |

Inside the macro the array's supply is split into 16 column pieces (AVDD0 to AVDD15), which are joined only at the level above (see Integration).

## Operating conditions

| Quantity | Min | Typ | Max | Unit |
|---|---|---|---|---|
| AVDD | 3.0 | 3.3 | 3.6 | V |
| DVDD | 1.08 | 1.2 | 1.32 | V |
| Temperature | -40 | 27 | 125 | C |
| Reference current into IREF | | 10 | | uA |
| Output voltage, IOUTP and IOUTN | 0 | | 1.8 | V |
| Load on each output, as simulated | | 1.8 kOhm in parallel with 10 pF | | |
| Code rate | | 2 | | MS/s |
| Settling after a RANGE edge before codes count | 2 | | | us |

The corners used below are tt (typical process, 3.3 V, 27 C, DVDD 1.2 V), slow_cold (slow process, 3.0 V, -40 C, DVDD 1.08 V, worst-case passives) and fast_hot (fast process, 3.6 V, 125 C, DVDD 1.32 V, best-case passives).

## Electrical characteristics

The worst figures come from the clean-clone CI sign-off run of commit bde1c35 (the run of commit f09057e printed the same figures) (`.ci/run` with an empty HOME, which calls `make check`; SIGNOFF PASS on both configurations), which ran every binding row at tt, slow_cold and fast_hot, with 8 fixed-seed mismatch samples at each corner for linearity and 4 for the model. The typical figures come from single-bench runs at tt (`signoff sim signoff/alodac.toml BENCH --corner tt`) named in the table. In every run the array is its extracted netlist (capacitance only) with the drawn supply mesh beside it, while the reference, bias, range switch, drivers and decoder are schematics with estimated wire loads. The sign-off prints such figures as "on the schematic", because not every block is drawn. The model rows compare the real-number model with the transistors in the same corner and sample.

| Parameter | Condition | Limit | Typical (tt) | Worst | Where worst | View |
|---|---|---|---|---|---|---|
| INL, 1.0 mA range | endpoint, 8 samples a corner | within ±1.0 LSB | 0.089 LSB (a) | 0.103 LSB | slow_cold, sample 1 | extracted array |
| INL, 200 uA range | endpoint, 8 samples a corner | within ±1.0 LSB | 0.220 LSB (a) | 0.248 LSB | slow_cold, sample 2 | extracted array |
| DNL, 1.0 mA range | 8 samples a corner | within ±0.5 LSB | 0.075 LSB (a) | 0.088 LSB | slow_cold, sample 8 | extracted array |
| DNL, 200 uA range | 8 samples a corner | within ±0.5 LSB | 0.121 LSB (a) | 0.196 LSB | slow_cold, sample 7 | extracted array |
| INL, stretch goal | both ranges | within ±0.5 LSB | 0.089 and 0.220 LSB (a) | 0.103 and 0.248 LSB, met | slow_cold | extracted array |
| Full scale, 1.0 mA range | code 255, whole circuit through the decoder | 980 to 1020 uA | 993.2 uA | | tt only | extracted array |
| Full scale, 200 uA range | code 255, whole circuit through the decoder | 196 to 204 uA | 198.6 uA | | tt only | extracted array |
| Range ratio | full scale high over low, every corner | 4.95 to 5.05 | 5.0001 (b) | 4.9992 to 5.0001 | fast_hot (4.9992) | extracted array |
| Full-scale drift, 1.0 mA range | AVDD 3.0 to 3.6 V, -40 to 125 C, against 3.3 V and 27 C | within ±1.5% | 0.138% (b) | 0.155% | fast_hot | extracted array |
| Full-scale drift, 200 uA range | as above | within ±1.5% | 0.148% (b) | 0.173% | fast_hot | extracted array |
| Output compliance, 1.0 mA range | full-scale change, output 0 to 1.8 V, 3.0 V | at most 0.5% | 0.00052% (e) | 0.00008% | slow_cold (the only corner stated) | extracted array |
| Output compliance, 200 uA range | as above | at most 0.5% | 0.00040% (e) | 0.00006% | slow_cold | extracted array |
| Settling, 1.0 mA range | full-scale step to ±0.5 LSB, worse of rise and fall | at most 250 ns | 116.0 ns (f) | 116.3 ns | slow_cold | extracted array |
| Settling, 200 uA range | as above | at most 250 ns | 116.8 ns (f) | 117.0 ns | slow_cold | extracted array |
| Supply current | AVDD and DVDD less all steered current, code 128, 2 MS/s | at most 200 uA | 112.5 uA | | tt only | extracted array |
| Codes missed | function bench sequence, both ranges | 0 | 0 | 0 | every corner | extracted array |
| Model INL against transistors, 1.0 mA range | code by code, 4 samples a corner | within 0.2 LSB | 0.000015 LSB | 0.000027 LSB | fast_hot, sample 1 | model against the extracted array |
| Model INL against transistors, 200 uA range | as above | within 0.2 LSB | 0.0000016 LSB | 0.0000077 LSB | fast_hot, sample 4 | model against the extracted array |
| Glitch area, 127 to 128, stretch goal | 1.0 mA range | below 5 pVs | 28.6 pVs, missed | | tt only | extracted array |
| Decoder bench, reset test | Icarus, around the model | 0 failed checks, 0 unknown outputs | 0 of 3038, 0 | | no corner | RTL and model |
| Setup and hold slack, routing | kit's OpenROAD flow, slow and fast Liberty, 5% derate | slack at least 0, 0 violations | 3.96 ns setup (slow), 0.07 ns hold (fast), 0 violations | | no corner | routed decoder |

Rows of the project's own, each holding a fix from the design review:

| Parameter | Limit | Typical (tt) | Worst | Where worst | View |
|---|---|---|---|---|---|
| Recovery after RANGE falls, code 255, to ±0.5 LSB | at most 2 us | 0.71 us | 1.04 us | fast_hot | extracted array |
| Recovery after RANGE rises, code 255, to ±0.5 LSB | at most 2 us | 1.21 us | 1.34 us | fast_hot | extracted array |
| Least V_SD - V_DSsat of a main, a range and a replica finger, 1.8 V out | at least 0.1 V | 0.156 V (e) | 0.145 V | slow_cold | extracted array |
| IREF pin voltage | at most 0.8 V at tt | 0.728 V (b) | | tt only | extracted array |
| Drop from AVDD to the lowest column piece, code 255, 1.0 mA range | 0.001 to 0.1 mV | 0.020 mV (b) | 0.027 mV | fast_hot | extracted array with the mesh |
| Range ratio change with the supply mesh doubled | at most 0.1% | 0.0023% (b) | 0.0029% | fast_hot | extracted array |
| Level shifters that fail to flip, AVDD at the far end of its range | 0 | 0 | 0 | every corner | extracted array |
| Worst glitch area of ten code changes, stretch goal | at most 20 pVs | 37.1 pVs at 15 to 16, missed | | tt only | extracted array |
| Full-scale rise against fall, each range | within 5 ns of each other | 0.68 ns (f) | 0.87 ns | fast_hot | extracted array |
| Full-scale settling, both ranges | at most 125 ns | 116.8 ns (f) | 117.0 ns | slow_cold | extracted array |
| Cell node move between an output at 0 V and one at 1.8 V, T7 and B0 | within ±10 mV | -5.8 mV | -7.3 mV | fast_hot, AVDD 3.0 V | extracted array |
| Switch-pair skew at 127 to 128, through the register | at most 20 ps | 7.6 ps | | tt only | extracted array |
| Full scale of the 200 uA range at code 255, DC (guards a planted range fault) | 196 to 204 uA | 198.6 uA | | tt only | extracted array |

Notes:

- (a) `signoff sim signoff/alodac.toml linearity --corner tt --samples 2` on commit 19ed9d1 (`make plots`), the worse of its two samples. INL and DNL are endpoint figures from settled codes, untrimmed, built from the 19 cell currents of each sample.
- (b) `signoff sim signoff/alodac.toml ratio drift --corner tt` on commit 19ed9d1.
- The run (a) and the plots' settle, glitch and range_change runs are those of `make -j4 plots` on commit 19ed9d1.
- (e) `signoff sim signoff/alodac.toml compliance --corner tt` on commit 19ed9d1, at 3.3 V, since the tt corner has no 3.0 V case.
- (f) `signoff sim signoff/alodac.toml settle --corner tt` on commit 19ed9d1 (`make plots`).
- Every other typical figure is from the sign-off run of commit bde1c35 at tt, whose function bench judges recovery with RANGE changing while the clock is stopped and code 255 is held. A blank typical field means the row is stated at one corner only, and that corner's figure is in the worst column.
- Full scale includes the share of the reference lost in the simulated source's 10 MOhm (about 0.7% at tt), since the 4/51 replica ratio is not trimmed to the source.
- Supply current is AVDD and DVDD current less all the current steered to IOUTP and IOUTN, at code 128 in the 1.0 mA range with the clock running. The steered current adds 1.0 mA or 200 uA to AVDD whatever the code, because every cell always flows to one of the two outputs.

## Dynamic behaviour

### Full-scale step

A full-scale step settles to within ±0.5 LSB in 116.0 ns in the 1.0 mA range and 116.8 ns in the 200 uA range at tt, and in at most 117.0 ns at any corner (the clean-clone CI run of commit bde1c35). The rise and the fall of each range settle within 0.87 ns of each other at every corner, both on the load's own pole: the on switch stays in saturation from 0 to 1.8 V out, so a cell node no longer follows the output as it rises. The output time constant is the load's (1.8 kOhm with 10 pF and about 3 pF of cell-node, switch and bus capacitance), and the load alone needs about 112 ns. Settling is timed from the driver inputs, so the decoder's clock-to-output delay adds to it in the whole circuit.

![Full-scale step](datasheet_settle.png)

Full-scale steps 0 to 255 (solid) and 255 to 0 (dotted) in both ranges, with the error in LSB of each range against the ±0.5 LSB band and the 250 ns limit. From `signoff sim signoff/alodac.toml settle --corner tt` on commit 19ed9d1 (`make plots`), extracted array.

### Range change

RANGE is a static pin. After an edge on RANGE the range cascodes' gate line VCASR, which carries 1020 cascode gates, has to move between its bias and AVDD, and the range fingers that turn on or off kick the shared gate line VBP. Codes must not be taken as valid for 2 us after a RANGE edge. Within that time the output is back within ±0.5 LSB of its settled value, 0.72 us after RANGE falls and 1.21 us after it rises at tt (range_change run of commit 19ed9d1), and at most 1.34 us at any corner (function bench in the clean-clone CI run of commit bde1c35; at most 1.37 us at the crossings of commit 4cdeb88, slow and 125 C, before the driver change). The output undershoots to 134 uA on the way down and overshoots to 1120 uA on the way up at tt, so a load that must never see more than full scale should have a low code when RANGE changes. Only code 255 was simulated. Every bench holds the code through the wait, and code changes during it were not simulated.

![RANGE change](datasheet_range.png)

RANGE falls at 3 us and rises at 6 us with code 255 held. The top trace is the RANGE pin, the bottom trace the IOUTP current. From `signoff sim signoff/alodac.toml range_change --corner tt` on commit 19ed9d1 (`make plots`), extracted array.

### Glitch

Each driver holds its on switch in saturation whichever output it drives, and the four binary switch pairs are scaled to 1/16 to 8/16 of a unary pair, so at a carry the pairs that turn on and those that turn off move the same charge. A cell's node now moves by at most 7.3 mV between an output at 0 V and one at 1.8 V at any corner (cell_move, crossing bench of the clean-clone CI run of commit bde1c35), against 64 mV at tt and 257 mV at fast_hot in the release.

At tt the glitch area of the 127 to 128 code change is 28.6 pVs (19.5 pVs back from 128 to 127), and the switch pairs that turn on and off cross within 7.6 ps of each other (the skew row holds 20 ps). Against the stretch goals of 5 pVs at 127 to 128 and 20 pVs at every change, both are missed. The changes that move B0 alone (0 to 1, 254 to 255 and back) read 2.0 to 5.5 pVs, against up to 51.7 pVs at 254 to 255 in the release. The worst of the ten is 37.1 pVs at 15 to 16. What is left at each carry is a spike of about 5 mV, 2 ns wide, in both directions: the gate that turns on lands on its driver's on level, which its own charge lifts for a few nanoseconds, and the cell node follows it (failure notes, Cell node and switches). These figures are from `signoff sim signoff/alodac.toml glitch --corner tt` on commit 19ed9d1 (`make plots`) on the extracted array, where each CELL net carries 0.1 to 0.8 pF of track; the CI run of the clean-clone CI run of commit bde1c35 read the same 28.6 and 37.1 pVs and 7.6 ps.

![Glitch at 127 to 128](datasheet_glitch.png)

IOUTP at 127 to 128 and back against the single-pole step of the load (1.8 kOhm with 10 pF) from the mean crossing of the switch pairs, which is what the glitch area is measured from. Same run as above.

At the slow and fast corners, `make glitch-corners` runs the same bench outside CI against the plan's goals there, 20 pVs at every change and 40 ps of skew (doc/glitch_corners.md, commit 19ed9d1). 127 to 128 reads 25.8 pVs at slow_cold and 39.9 pVs at fast_hot, the worst change 33.9 and 50.4 pVs (both at 15 to 16), and the changes of B0 alone at most 6.2 pVs. The skew is 60 and 76 ps at slow_cold (up and down) and 21 and 17 ps at fast_hot, so slow_cold misses the 40 ps goal: the register's flip-flop and the level shifter's two paths respond differently to the slow process at 1.08 V. In the release the same bench read up to 264 pVs at fast_hot, and skews of 125 ps at slow_cold and 75 ps at fast_hot (Alodac design review of the plan, DR-26).

### Linearity

![INL and DNL](datasheet_linearity.png)

Endpoint INL and DNL against code in both ranges, one mismatch sample (sample 1). The codes are built from the 19 cell currents that the transistor bench solves at code 0, in the same way as the sign-off's linearity measurement. The 200 uA range shows the larger error in LSB, because each of its units is one finger instead of five, so its relative mismatch is about √5 times larger. From `signoff sim signoff/alodac.toml linearity --corner tt --samples 2` on commit 19ed9d1 (`make plots`), extracted array.

Over many mismatch samples, `make yield` runs the array block with its bias chain through the real-number model for 200 samples at each corner (doc/yield.md, commit def065b). No sample of the 600 was over a limit. The worst INL was 0.164 LSB in the 1.0 mA range and 0.338 LSB in the 200 uA range, and the worst DNL 0.109 and 0.241 LSB, all at slow_cold. The mean plus three sigma of INL in the 200 uA range was 0.339 LSB at slow_cold. These figures are from the model, whose agreement with the transistors is held by the rows model_hi and model_lo.

## Integration

### AVDD feed

The array's sources are 16 column pieces, AVDD0 to AVDD15, each strapped on TopMetal1 over its column. The pieces are joined only at the level above, where the integrator places the feed: a TopMetal2 bar along the top edge and one along the bottom edge of the array (20 um wide), each fed from AVDD at both ends, with eight TopVia2 onto each strap end. Every figure in this datasheet was simulated with that feed as estimated in the mesh netlist `circuits/alodac_array_mesh.sp`, which every bench includes beside the extracted array.

The drop from the AVDD pin to the worst column piece at 1 mA, by a nodal solution of the mesh netlist at 27 C (printed by `make plots`), is:

| Feed | Worst drop at 1 mA |
|---|---|
| as estimated in the mesh netlist | 0.019 mV |
| drawn straps alone, feed and its vias shorted | 0.002 mV |
| feed resistance doubled | 0.037 mV |
| feed resistance three times | 0.054 mV |
| feed resistance four times | 0.072 mV |

The budget in the architecture (Drawn array) for the drop from the AVDD pin to the worst finger is 0.074 mV at 27 C (0.1 mV at 125 C with the metal's temperature coefficient). We therefore ask for a feed of at most the estimate in the mesh netlist: each bar end at most 5.5 mOhm from the AVDD pin, each TopMetal2 bar segment between two straps at most 13.5 mOhm, and the eight TopVia2 at each strap end at most 0.1375 Ohm together. By the arithmetic above a feed of up to three times that resistance still keeps the drop within budget with margin, but no such feed was simulated, and every ratio, drift and linearity figure here assumes the estimate. The range ratio moved by at most 0.0027% when the whole mesh was doubled (row rail_doubled), which is the only simulated case of a weaker feed. The drawn straps alone drop only 0.002 mV, so almost all of the drop is in the feed. WELL, the n-well of the array, joins AVDD at the feed and carries no current.

### Outputs

Both outputs must be loaded. The figures assume 1.8 kOhm in parallel with 10 pF to VSS on each of IOUTP and IOUTN, which puts full scale at 1.8 V in the 1.0 mA range and 0.36 V in the 200 uA range. An output may sit anywhere from 0 to 1.8 V. Settling was simulated with the 10 pF load only, and the output time constant (about 23 ns) is mostly the load's. Every bench loads IOUTN as well, and an open IOUTN was not simulated.

### Reference current

IREF takes a 10 uA current that the source drives into the pin. The pin sits at one V_GS of the reference mirror, 0.728 V at tt, 0.601 V at fast_hot and 0.821 V at slow_cold with AVDD at 3.6 V, so the source must hold 10 uA up to at least 0.82 V. The simulated source is an ideal 10 uA with 10 MOhm and 5 pF beside it to VSS, and its loss is part of every full-scale figure. A source with higher output resistance gives up to about 0.7% more full scale. Full scale follows the reference current in proportion, and the range ratio does not depend on it.

### Logic interface

D[7:0], CLK, RST_N and RANGE are DVDD inputs. The decoder turns D[7:4] into the thermometer code T[14:0] and passes D[3:0] as B[3:0], and a 19-bit register takes both on the rising CLK edge, so the output follows a code one clock edge after it was set up. RST_N low clears the register at once, so the DAC starts at code 0 (all cells on IOUTN).

At 2 MS/s the clock period is 500 ns. The benches that drive the logic change D[7:0] at the falling CLK edge, 250 ns before the rising edge that takes it, and hold it 250 ns after, with 1 ns edges through 1 kOhm. That is the interface that was simulated. The decoder has also been through the kit's OpenROAD flow, timed with the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty and a 5% derate, with D[7:0] and RST_N arriving up to 100 ns after the rising CLK edge and T and B needed 5 ns after it. The worst setup slack is 3.96 ns at the slow corner and the worst hold slack 0.07 ns at the fast corner (0.31 ns at the slow corner), and the routed block has no violation (the flow run in the clean-clone CI run of commit bde1c35, with the core at 25% utilisation; the same figures in that of ff7e3f4). The worst hold path runs from D[0] into its register through a delay cell that the flow inserted, with the constraint that D may change at the rising edge itself (0 ns least input delay), so the 250 ns hold of the simulated interface leaves a wide margin.

| Signal | Simulated timing at 2 MS/s |
|---|---|
| CLK | 500 ns period, high for 250 ns, 1 ns edges |
| D[7:0] | changes on the falling CLK edge, so 250 ns setup and 250 ns hold |
| RST_N | released 400 ns before the first rising CLK edge, after the supplies are up |
| RANGE | changes with code 255 held and the clock stopped, 2 us before the next code is taken (function bench) |
| IOUTP, IOUTN | within ±0.5 LSB at most 250 ns after the driver inputs change |

The supplies in every bench ramp from zero over 1 us, with IREF ramping beside them, and no power-up order between AVDD and DVDD was tested.

## Layout

![Drawn array](alodac_array.png)

The array core is drawn by `scripts/layout_array.py` on the kit's pmosHV PCells and measures 429.5 um by 412.9 um. The units sit in a 16 x 16 Latin square, where unary cell k takes the slots with (row + column) mod 16 = k, so every unary cell has one unit in each row and each column. The binary cells lie on the anti-diagonal, the 51-finger replica that sets VBP is a row across the middle, and a ring of dummy fingers closes the array. It passes the kit's DRC and matches its schematic in LVS (CI runs of commits 3afa25f, ffde7e9, ff7e3f4 and bde1c35). In the picture, which the layout script draws from its own copy of the layout (`make picture`), every slot of the full view carries a tag with its cell: 0 to 14 for the unary cells, B0 to B3 for the binary cells (cells 15 to 18), S for the spare slot, and the replica row across the middle. The framed slot, unary cell 10 at row 3 and column 7 (counted from 0 at the bottom left), is shown below magnified 16 times: the main finger on VCASC between four range fingers on VCASR, each source finger with its own cascode above it, the VBP, VCASC and VCASR lines on Metal2, and the CELL tracks on Metal3. A scale bar stands under each view, and the legend names the eight layers shown. The picture was made by `make picture` on commit 0825784.

## Figures and their runs

The plots in this datasheet (`datasheet_linearity.png`, `datasheet_settle.png`, `datasheet_glitch.png` and `datasheet_range.png`) are made by `scripts/datasheet_plots.py` through `make plots`, which first runs the linearity, settle, glitch and range_change benches once at tt with `signoff sim` under build/datasheet and keeps the commit each run started from, then draws the plots and prints the mesh drops and the glitch areas. The four runs were made with `make -j4 plots` on commit 19ed9d1. The corner glitch table comes from `make glitch-corners` (doc/glitch_corners.md, written by `scripts/glitch_corners.py` from its runs of commit 19ed9d1). It runs in the project's Python venv, which installs matplotlib from requirements.txt. The plot runs are not part of CI. The layout picture is made by `make picture`.
