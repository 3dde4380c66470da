# Alodac

Alodac is an 8-bit current-steering DAC for IHP SG13G2 with two full-scale ranges, 1.0 mA and 200 uA, chosen by the static pin RANGE. It runs from a 3.0 to 3.6 V analog supply (AVDD) and 1.2 V logic (DVDD) over -40 to 125 C.

The range is changed by width, never by overdrive. Every unit cell is one PMOS finger plus four range fingers of the same device at the same overdrive, each finger with its own identical cascode. RANGE switches the four range cascodes' gates (VCASR) to AVDD and leaves the single finger's cascode on VCASC. The gate bias VBP, the overdrive and the drain stack of every conducting device are therefore the same in both ranges, and only the conducting width changes by five. Product teams no longer need two DACs or a second reference current.

The datasheet is `doc/datasheet.md`. Its plots are drawn by `make plots` in the project's venv, which installs matplotlib from requirements.txt.

```
 IREF 10 uA -> [alodac_ref] --IB1 40 uA----------------------------------> VBP --+
  pin at one V_GS   NMOS low-voltage cascode mirror --IB2, IB3 10 uA--> [alodac_bias] --VCASC------------+
                                                                          +--VCASR0--> [alodac_range] --VCASR--+
 RANGE (DVDD) ----------------------------------------------------------------------------+                   |
                                                                                        [alodac_array] <------+
                                              51-finger replica on VBP, 255 units x (1 + 4) fingers,
                                              232 dummy fingers, AVDD0..15 pieces + mesh --CELL[18:0]--+
 D[7:0], CLK, RST_N (DVDD) -> [alodac_decoder] -T[14:0], B[3:0]-> [alodac_driver x 19] <-----+
                              thermometer + 19-bit register      level shift, low crossing, PMOS pair --> IOUTP, IOUTN
```

## Blocks

Each analog block is one hand-written SPICE subcircuit under `circuits/` on sg13_hv devices. The array is regular. Its schematic is typed out by `scripts/gen_array.py` and its layout drawn by `scripts/layout_array.py`, both from the slot plan in `scripts/array_placement.py`, so the two can't disagree. The generated schematic and the supply mesh netlist are committed beside their generators, and the GDS is built by `make layout`. The decoder is SystemVerilog, synthesised to the kit's standard cells by `scripts/synth_decoder.sh` and converted to a transistor netlist by `scripts/decoder_spice.py` at build time.

| Block | Ports | Function |
|---|---|---|
| alodac_ref | AVDD VSS IREF IB1 IB2 IB3 IB4 IB5 | Low-voltage NMOS cascode mirror. IREF sits at one V_GS (0.73 V at tt on the schematic, ratio bench in the sign-off run below). IB1 sinks 40 uA from VBP, IB2, IB3 and IB4 10 uA each and IB5 5 uA. |
| alodac_bias | AVDD VSS VCASC VCASR0 VONG VGO | Two identical cascode-bias generators, each a triode PMOS under 13 diode-connected array cascodes in the AVDD well; the triode device's V_SD becomes every source finger's V_SD. The on-level generator: one cell's on path copied upside down (the cascodes' source level, a 0.4 V drop, a switch and a driver follower at their densities) gives VONG, the gate of every driver's follower, so each switch's source sits 0.4 V under its cascodes' sources. VGO is its own copy of VCASC, which no RANGE edge kicks. |
| alodac_array | AVDD0..AVDD15 WELL VBP VCASC VCASR CELL0..CELL18 | 255 units of 0.784 uA a finger in a 16 x 16 Latin square, the 51-finger replica that sets VBP, and a ring of dummies. CELL0..14 join 16 units each, CELL15+j joins 2^j units. The sources of each column of slots are one supply piece AVDDk, and every n-well tie is on WELL. Drawn, DRC clean and LVS matched. |
| alodac_array_mesh | AVDD WELL AVDD0..AVDD15 | Not a listed cell. The resistance from the AVDD pin to each column piece, the drawn TopMetal1 straps computed from their shapes and the TopMetal2 feed at the level above as an estimate, typed out by the layout script with the kit's Rparasitic. |
| alodac_driver | AVDD DVDD VSS IN CELL OUTP OUTN VBP VONG, parameter weight | DVDD-to-AVDD level shifter whose two latch sides are both pulled by common-gate NMOS stages, gate drivers that cross low onto the driver's own on level (a PMOS follower on VONG, bled from VBP; 1.32 V at tt in a DC run of the whole core with the array's schematic, a scratch deck not kept) so the on switch stays in saturation from 0 to 1.8 V out, and the PMOS switch pair (W/L 60, L 0.7 um). The pair and its last stage scale with the cell's weight (16 for T0..T14, 1 to 8 for B0..B3), down to the kit's 0.30 um minimum. IN high steers CELL to OUTP. |
| alodac_range | AVDD DVDD VSS RANGE VCASR0 VCASR | Level-shifts RANGE. High passes VCASR0 to VCASR, low opens the pass gate and then pulls VCASR to AVDD. |
| alodac_decoder | CLK RST_N D[7:0] T[14:0] B[3:0] | T[k] = (D[7:4] > k), B = D[3:0], registered on the rising CLK edge, cleared by RST_N. |

`alodac_core` joins the analog blocks (driver inputs T and B as pins) and `alodac` adds the decoder. Both top levels are included by the benches and are not listed cells. No bench reads a device inside a block, since a drawn block's extracted netlist renumbers its devices. The linearity and model benches take their cell and replica currents from `alodac_core_probed`, which `alodac_meas/probed.py` writes from `circuits/alodac_core.sp` at build time (`make generated`) with a 0 V source in series with every driver's CELL port and one into the reference's IB1 port, every instance, name and order kept.

| Pin | Direction | Function |
|---|---|---|
| AVDD, DVDD, VSS | supply | 3.0 to 3.6 V analog, 1.2 V logic, one ground |
| IREF | input | 10 uA reference current, sunk to VSS |
| RANGE | input | high: 1.0 mA full scale, low: 200 uA; static, with a 2 us settling budget after an edge |
| D[7:0], CLK, RST_N | input | code, 2 MS/s clock, asynchronous reset to code 0 |
| IOUTP, IOUTN | output | code x LSB and its complement |

## Tools

The project needs these on PATH: ngspice 45, Yosys with read_slang, Icarus Verilog 13 (`iverilog`, `vvp`), OpenROAD, Magic, Netgen, KLayout, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), the stock OpenROAD flow with its ihp-sg13g2 platform under FLOW_HOME, Python 3 with venv, and `signoff`, the project's sign-off tool. PYTHON_EXE must name a Python with the klayout module (the machine's KLayout Python), which runs the kit's PCells for the layout script. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

| Command | What it does | Time on 8 cores |
|---|---|---|
| `make` | the whole circuit at tt, through the decoder: both full scales, the codes missed and the range recovery | 7.0 minutes wall and 7.0 CPU-min on a fresh clone of commit f09057e with an empty HOME (/usr/bin/time), venv, decoder and layout included, every function row met at tt (993.22 and 198.64 uA, 0 codes missed; 7.1 minutes for bde1c35) |
| `make check` | the measurement tests, the own layout rule script, and `signoff run` on `signoff/alodac_array.toml` and `signoff/alodac.toml` | 18.1 minutes wall, 100.1 CPU-min (clean-clone CI run of commit f09057e with an empty HOME, /usr/bin/time; 20.6 minutes and 114.2 CPU-min for bde1c35, the same figures; 20.3 minutes and 112.3 CPU-min for 1515e42, before the driver change) |
| `make test` | the pytest cases of the measurement, layout rule and crossing scripts | 30 s |
| `make logic` | the decoder's self-checking bench and reset test in Icarus | 1 s |
| `make flow` | the decoder through the stock OpenROAD flow, with its slack and router figures | about 1 minute, one core (0.95 minutes in the clean-clone CI run of commit 0825784) |
| `make layout` | the array's GDS under build/layout and its mesh netlist under build/generated | 2 s |
| `make rules` | LU.b and the wide-metal spacing rule on the drawn array, by the project's own script | 1 s |
| `make picture` | the layout picture doc/alodac_array.png: the whole array with the cell of every slot, a legend and a scale bar, and one unit magnified 16 times | about 1 s |
| `make decks` | rewrites the committed generated files (array schematic, mesh, function deck) | 3 s |
| `make sim BENCH=ratio CORNER=slow_cold` | one bench at one corner | in the clean-clone CI run of commit f09057e, 0.6 to 1.4 minutes a run (compliance, ratio, drift, and each sample of linearity and model), 6.2 to 6.9 minutes (function) and 9.8 minutes (glitch at tt), one thread a run; the line that `make sim` prints adds the array's extraction and spreads the samples over 8 cores |
| `make crossings` | every transient of the whole circuit (function, settle, glitch, supply) and the crossing, ratio and compliance benches at the crossings of process, temperature and both supplies, written to doc/crossings.md; a run that stops is a failure | `JOBS=4` runs at a time; the 56 runs took 46 minutes with `make crossings JOBS=7` on commit 4cdeb88 (from the start of the target to the last log) |
| `make glitch-corners` | the glitch bench at slow_cold and fast_hot, side by side, against 20 pVs at every code change and 40 ps of skew, written to doc/glitch_corners.md; a run that stops is a failure, a goal missed is listed | about 12 minutes wall for the two runs side by side with two others running (commit 19ed9d1), not timed alone |
| `make yield` | 200 mismatch samples of the array block at each corner through the model, INL and DNL written to doc/yield.md (`JOBS=4` runs at a time) | 41 minutes wall and 259 CPU-min for the 600 samples with JOBS=8, about 24 CPU-s a sample (/usr/bin/time, commit def065b) |
| `make va` | the kit's V'_A at the three corners | not timed |

Before each long simulation, `make`, `make sim` and `make check` print one line with what runs and how long it took in the last clean-clone CI run, read from `doc/run_times.tsv`. Nothing more is printed until the simulation ends. That table is written by `python3 scripts/run_times.py write CLONE/build/signoff CI_LOG --commit C --date D`, from the build/signoff folder of a clean-clone CI run and the `/usr/bin/time -v` report of its `.ci/run` in CI_LOG, and names the run's commit. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Results

Every figure below comes from the clean-clone CI run (`.ci/run` with an empty HOME, which calls `make check`) of commit bde1c35 on 2026-12-26, unless its row names another run. Both configurations gave SIGNOFF PASS in that run. In that run the array is its extracted netlist (capacitance only) with the supply mesh beside it, and the reference, bias, range switch, drivers and decoder are schematics, so the sign-off reports every row "on the schematic". Linearity is the worst of 8 mismatch samples at each corner, and a row with three corners gives the worst of them. The model rows are 4 mismatch samples at each corner, and the logic and flow rows have no corner.

| Row | Limit | Figure | Corner | View |
|---|---|---|---|---|
| inl_hi | at most 1.0 LSB | 0.103 LSB | slow_cold, sample 1 | extracted array |
| inl_lo | at most 1.0 LSB | 0.248 LSB | slow_cold, sample 2 | extracted array |
| dnl_hi | at most 0.5 LSB | 0.088 LSB | slow_cold, sample 8 | extracted array |
| dnl_lo | at most 0.5 LSB | 0.196 LSB | slow_cold, sample 7 | extracted array |
| inl_hi_stretch, inl_lo_stretch | at most 0.5 LSB | 0.103 and 0.248 LSB | slow_cold | extracted array |
| ratio, whole DAC | 4.95 to 5.05 | 4.9992 to 5.0001 | fast_hot (4.9992) | extracted array |
| ratio, drawn array's own configuration | 4.95 to 5.05 | 4.9992 to 5.0001 | fast_hot (4.9992) | extracted array, SIGNOFF PASS with DRC 0 and LVS match |
| drift_hi | at most 1.5% | 0.155% | fast_hot | extracted array |
| drift_lo | at most 1.5% | 0.173% | fast_hot | extracted array |
| compliance_hi | at most 0.5% | 0.00008% | slow_cold | extracted array |
| compliance_lo | at most 0.5% | 0.00006% | slow_cold | extracted array |
| settle_hi | at most 250 ns | 116.3 ns | slow_cold | extracted array |
| settle_lo | at most 250 ns | 117.0 ns | slow_cold | extracted array |
| supply | at most 200 uA | 112.5 uA | tt | extracted array |
| glitch_stretch | at most 5 pVs | 28.6 pVs, not met | tt | extracted array |
| function_fs_hi | 980 to 1020 uA | 993.2 uA | tt | extracted array |
| function_fs_lo | 196 to 204 uA | 198.6 uA | tt | extracted array |
| function_codes | 0 codes missed | 0 | every corner | extracted array |
| saturation_margin | at least 0.1 V | 0.145 V | slow_cold | extracted array |
| rail_doubled | at most 0.1% | 0.0029% | fast_hot | extracted array |
| mesh_drop | 0.001 to 0.1 mV | 0.015 to 0.027 mV | fast_hot (0.027) | extracted array with the mesh |
| iref_pin | at most 0.8 V | 0.728 V | tt | extracted array |
| fs_lo_dc | 196 to 204 uA | 198.6 uA | tt | extracted array |
| range_recovery_to_lo | at most 2 us | 1.04 us | fast_hot | extracted array |
| range_recovery_to_hi | at most 2 us | 1.34 us | fast_hot | extracted array |
| crossing_flips | 0 missed flips | 0 | every corner, AVDD crossed | extracted array |
| glitch_worst_stretch | at most 20 pVs | 37.1 pVs at 15 to 16, not met | tt | extracted array |
| settle_rise_fall | at most 5 ns | 0.87 ns | fast_hot | extracted array |
| settle_margin | at most 125 ns | 117.0 ns | slow_cold | extracted array |
| cell_move | within ±10 mV | -7.3 mV (-5.8 to -7.3) | fast_hot, AVDD 3.0 V | extracted array |
| skew | at most 20 ps | 7.6 ps | tt | extracted array |
| model_hi | at most 0.2 LSB | 0.000027 LSB | fast_hot, sample 1 | model against the extracted array |
| model_lo | at most 0.2 LSB | 0.0000077 LSB | fast_hot, sample 4 | model against the extracted array |
| model_one_sample | at most 0.2 LSB | 0.000015 LSB | tt, no mismatch | model against the extracted array |
| wide_metal_spacing, LU.b (own script, make rules) | 0 violations | 0 and 0 | layout | drawn array |
| logic_bench | 0 failed checks | 0 of 3038 | none (RTL) | model, tests/cases characterisation |
| logic_reset | 0 unknown outputs | 0 | none (RTL) | RTL |
| flow_setup | at least 0 ns | 3.96 ns | slow (fast 4.51 ns) | routed decoder, kit Liberty |
| flow_hold | at least 0 ns | 0.07 ns | fast (slow 0.31 ns) | routed decoder, kit Liberty |
| flow_route | 0 violations | 0 | routing | routed decoder |

Each driver's on gate rests on a PMOS follower whose gate comes from the bias block's on-level chain, so the on switch stays in saturation from 0 to 1.8 V out at every corner and a cell's node moves by at most 7.3 mV between the two outputs (cell_move; the release moved it 64 mV at tt and 257 mV at fast_hot, glitch bench of its review, Alodac design review of the plan, DR-26). The full-scale rise now settles with the fall on the load's own pole, within 0.87 ns of it at every corner (151.7 ns against 116.6 ns at fast_hot in the CI run of ff7e3f4, before the change), and the B0 changes (0 to 1, 254 to 255) read 2.0 to 5.5 pVs, against 51.7 pVs at 254 to 255 in the CI run of ff7e3f4. Every glitch, settling and cell-node figure in this paragraph is from runs with the extracted array. The binary switch pairs scale with their cells, and the pair crossings at 127 to 128 are 7.6 ps apart. Both glitch rows are stretch goals and gate nothing, and both are missed: 28.6 pVs at 127 to 128 and 37.1 pVs at 15 to 16, from the spike of the gate that turns on as it lands on its driver's on level (`doc/failures.md`, Cell node and switches, with four recorded attempts). At slow_cold and fast_hot, `make glitch-corners` (outside CI, `doc/glitch_corners.md`, commit 19ed9d1) read 25.8 and 39.9 pVs at 127 to 128, 33.9 and 50.4 pVs at worst, and 60 to 76 ps and 17 to 21 ps of skew, against the plan's goals there of 20 pVs and 40 ps. The crossing runs of every whole-circuit transient and of each block's shortest bench at the crossings of process, temperature and both supplies are in `doc/crossings.md`, from commit 4cdeb88, before the driver change: all 56 ran to their end and every binding row held. The rows crossing_flips, saturation_margin, rail_doubled, mesh_drop, fs_lo_dc, iref_pin, range_recovery_to_lo and _to_hi, settle_rise_fall, settle_margin, cell_move, skew and glitch_worst_stretch are the project's own, each holding a fix from the design review or guarding a planted fault.

The CI run took 20.6 minutes on 8 cores and 114.2 CPU-min (6790.5 s user and 61.6 s system, /usr/bin/time), within the 130 CPU-min that leave room for the modes and the drawn blocks under the 180 CPU-min a 2-core machine can finish within 120 minutes. Its longest run was glitch at tt (11.3 minutes). A second clean-clone CI run, of commit f09057e (the glitch-corners script on the crossing script's runner, one shared single-pole step, comments and docs), printed every row figure identical and SIGNOFF PASS on both configurations in 18.1 minutes and 100.1 CPU-min (5953.2 s user and 51.4 s system), its longest run glitch at tt (9.8 minutes); each of its runs is timed in `doc/run_times.tsv`. The four new rows read benches that ran anyway and added no run; the model bench's switch deck now solves the array with its bias chain for the driver's VONG and VBP, which adds about 0.2 to 0.4 minutes a model run. The earlier clean-clone runs of the same benches before the driver change took 112.3 to 127.7 CPU-min (commits 1515e42, 0825784, 738f510 and ff7e3f4), and the release's run of commit ffde7e9 took 44 minutes and 261 CPU-min. The CPU ledger in `doc/design_review.rst` gives each bench's share, and the attempts on CI time are in `doc/failures.md` (CI time). A run's CPU time moves with the machine's speed on the day: the same decks took 95.5 CPU-min in the clean-clone run of commit 255fd88 recorded in Alodac architecture (CPU ledger). In the faults check of the same run, the circuit fault range_fingers_on_vcasc was caught by the row fs_lo_dc (595.9 uA), the model-moving fault switch_on_neighbour_cell by model_one_sample (10.6 LSB) and the logic fault thermometer_at_least by logic_bench (5352 failed checks).

## Drawn array

The array core is drawn by `scripts/layout_array.py`, a short klayout.db script on the kit's pmosHV PCells (source finger W 3.2 um, L 3.2 um, cascode W 1 um, L 1 um). Each row holds 80 fingers between two dummy fingers, with an n-well tie strip on WELL at its foot, a supply via stack from each source finger to its column's TopMetal1 strap, the VBP, VCASC and VCASR lines on Metal2, and a channel of CELL tracks on Metal3 that runs to the CELL buses on the right. A dummy row closes the array at the top and the bottom. It measures 429.5 um by 412.9 um.

![Drawn array](doc/alodac_array.png)

Extraction is capacitance only, so the supply resistance that the straps and the feed add is kept outside the drawn cell as `circuits/alodac_array_mesh.sp`, which every bench includes. A user of the macro joins the sixteen AVDD pieces at the level above with a feed of at most the resistance in that file (TopMetal2 bars along the top and bottom edges, fed at both ends). The ratio bench prints the drop from the AVDD pin to the worst column piece, and the row mesh_drop fails a run without the mesh.

## Logic and flow

The decoder has two benches of its own besides the transistor runs of the function bench. `tb/alodac_logic_tb.sv` drives `rtl/alodac_decoder.sv` into the real-number model `rtl/alodac_model.sv` in Icarus. It clocks every code in both ranges, every ordered pair of the codes 0, 1, 15, 16, 127, 128, 239, 240, 254 and 255, and 2000 seeded random codes with resets and RANGE changes in mid-stream. At each step it compares T and B with the thermometer code of the registered input, and the model's IOUTP with code x LSB. The allowed error in each range is the sum of the cells' own errors against their weights, so it is taken from the characterisation itself (0.337 LSB in the 1.0 mA range, 0.718 LSB in the 200 uA range). Failed checks are counted and printed as one figure. `tb/alodac_reset_tb.sv` asserts RST_N with no clock edge, over clock edges, with unknown data and with an unknown clock, and counts the outputs that are X or Z.

The characterisation is `tests/cases/alodac_cells_tt.txt`. It is written by `scripts/gen_logic_cells.py` from sample 1 of `signoff sim signoff/alodac.toml linearity --corner tt --samples 2` on the extracted array (commit 4bcc478; the currents agree within 4e-7 with those of the first run on commit 9c1bda6), and it is never taken from the model bench's run. The linearity bench does not measure the cells' output-voltage slope, so lambda is written as 0 and the bench holds both outputs at 0 V. The compliance rows bound what this leaves out, since full scale moves by at most 0.00004% as IOUTP sweeps 0 to 1.8 V.

`scripts/flow_decoder.sh` takes the decoder through the stock OpenROAD flow with `flow/config.mk` and `flow/constraint.sdc`. The flow times the kit's slow (1.08 V, 125 C) and fast (1.32 V, -40 C) Liberty together, with a 5% derate on a 500 ns clock. The script then times the final database again at each corner with the flow's extracted parasitics, and reads the detailed router's last violation count. A missing report or count fails the run.

The planted logic fault (`tests/faults/thermometer_at_least.patch`) takes >= for > in the thermometer compare. On a patched copy of commit 25e4c54, `signoff sim signoff/alodac.toml logic --corner tt` read 5352 failed checks and the row logic_bench missed, while the reset test still read 0.

| Constraint | Value | Stands for |
|---|---|---|
| input delay, D[7:0] and RST_N | 100 ns max, 0 min | the platform's registers on the same CLK and the top-level wiring |
| output delay, T and B | 495 ns max, 0 min | the level shifters must see the new code 5 ns after the edge, half of the 10 ns that the settling budget leaves logic, shifter and driver |
| output load | 0.05 pF | driver input gates and the track to the driver row |
| input driver | sg13g2_buf_1 | a minimum kit buffer |

## Model

`rtl/alodac_model.sv` is a real-number model of the cells and their switches. Each cell k adds I_k (1 + λ_k V) to the output that its switch selects, with I_k and λ_k of each range read from a characterisation file of lines `range cell current_a lambda_per_v`.

The model bench (`alodac_meas/model.py`, a command bench) makes that file and checks the model against the transistors in the same corner and mismatch sample. It runs three decks through the sign-off's kit header and cell netlist:

- `benches/model_switch.sp`: one driver carrying a unary cell's current, with its output at 0 V and at full scale into 1.8 kOhm, gives the cell-node voltage at both ends of each range.
- `benches/model_cells.sp`: the reference, bias, range switch, mesh and array, with every cell node held at those two voltages in turn, gives I_k at 0 V out and λ_k as the slope against the output voltage through the switch.
- `benches/model_core.sp`: the whole analog core with its 19 drivers and the 1.8 kOhm, 10 pF loads, read as the linearity bench reads it, from a 0 V source in series with each driver's CELL port at code 0 in each range. It solves no whole-circuit code of its own: the linearity bench runs the same netlist at the same corners and samples and checks the sum of the cells against code 255 solved whole.

The model runs in Icarus over the 256 codes of both ranges (`benches/model_tb.sv`, output voltages solved against 1.8 kOhm), and the bench prints the largest code-by-code difference of endpoint INL between model and transistors in each range. The block deck and the whole core instantiate the biasing blocks and the array as xdut in the order of `alodac_core`, because the kit draws mismatch in expansion order. A run whose replica currents differ by more than 20 ppm, or whose VBP differs by more than 20 uV, between the two decks is refused. Both decks read the replica current from a 0 V source into the reference's IB1 port.

The planted fault `tests/faults/switch_on_neighbour_cell.patch` feeds the switch pair of T5 from the cell node of T4. The block characterisation can't see it, and the row model_one_sample catches it (10.6 LSB against 0.2 LSB, `signoff sim` of the model bench at tt on patched copies of commits 99dc0c1 and 1f5f97e).

`make yield` runs the switch and block decks and the model alone for 200 mismatch samples at each corner and writes the INL and DNL distributions to `doc/yield.md`.


## Documents

- `doc/design_review.rst`: the findings of the design reviews, with the run that covers each, the CPU ledger before and after the cut of the CI run, and every row's figure before and after.
- `doc/failures.md`: design failures met, with cause and fix.
- `doc/crossings.md`: the crossing runs of `make crossings`, failures included.
- `signoff/pending`: every row not met and every part not built yet.
