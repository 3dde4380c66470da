# Alodac

Alodac is an 8-bit current-steering DAC for IHP SG13G2 with two full-scale ranges, 1.0 mA and 200 uA, chosen by the static pin RANGE. It runs from a 3.0 to 3.6 V analog supply (AVDD) and 1.2 V logic (DVDD) over -40 to 125 C.

The range is changed by width, never by overdrive. Every unit cell is one PMOS finger plus four range fingers of the same device at the same overdrive, each finger with its own identical cascode. RANGE switches the four range cascodes' gates (VCASR) to AVDD and leaves the single finger's cascode on VCASC. The gate bias VBP, the overdrive and the drain stack of every conducting device are therefore the same in both ranges, and only the conducting width changes by five. Product teams no longer need two DACs or a second reference current.

```
 IREF 10 uA -> [alodac_ref] --IB1 40 uA----------------------------------> VBP --+
  pin at one V_GS   NMOS low-voltage cascode mirror --IB2, IB3 10 uA--> [alodac_bias] --VCASC------------+
                                                                          +--VCASR0--> [alodac_range] --VCASR--+
 RANGE (DVDD) ----------------------------------------------------------------------------+                   |
                                                                                        [alodac_array] <------+
                                              51-finger replica on VBP, 255 units x (1 + 4) fingers,
                                              232 dummy fingers, one AVDD mesh --CELL[18:0]--+
 D[7:0], CLK, RST_N (DVDD) -> [alodac_decoder] -T[14:0], B[3:0]-> [alodac_driver x 19] <-----+
                              thermometer + 19-bit register      level shift, low crossing, PMOS pair --> IOUTP, IOUTN
```

## Blocks

Each analog block is one hand-written SPICE subcircuit under `circuits/` on sg13_hv devices. The array is regular and is typed out by `scripts/gen_array.py`, whose output is committed beside it. The decoder is SystemVerilog, synthesised to the kit's standard cells by `scripts/synth_decoder.sh` and converted to a transistor netlist by `scripts/decoder_spice.py` at build time.

| Block | Ports | Function |
|---|---|---|
| alodac_ref | AVDD VSS IREF IB1 IB2 IB3 | Low-voltage NMOS cascode mirror. IREF sits at one V_GS (0.73 V at tt on the schematic, ratio bench in the sign-off run below). IB1 sinks 40 uA from VBP, IB2 and IB3 10 uA each. |
| alodac_bias | AVDD VCASC VCASR0 | Two identical cascode-bias generators, each a triode PMOS under 13 diode-connected array cascodes in the AVDD well. The triode device's V_SD becomes every source finger's V_SD. |
| alodac_array | AVDD VBP VCASC VCASR CELL0..CELL18 | 255 units of 0.784 uA a finger, the 51-finger replica that sets VBP, dummies, wire loads and the AVDD mesh estimate. CELL0..14 join 16 units each, CELL15+j joins 2^j units. |
| alodac_driver | AVDD DVDD VSS IN CELL OUTP OUTN | DVDD-to-AVDD level shifter, gate drivers that cross low, and the PMOS switch pair (W/L 60). IN high steers CELL to OUTP. |
| alodac_range | AVDD DVDD VSS RANGE VCASR0 VCASR | Level-shifts RANGE. High passes VCASR0 to VCASR, low opens the pass gate and then pulls VCASR to AVDD. |
| alodac_decoder | CLK RST_N D[7:0] T[14:0] B[3:0] | T[k] = (D[7:4] > k), B = D[3:0], registered on the rising CLK edge, cleared by RST_N. |

`alodac_core` joins the analog blocks (driver inputs T and B as pins) and `alodac` adds the decoder. Both top levels are included by the benches and are not listed cells.

| Pin | Direction | Function |
|---|---|---|
| AVDD, DVDD, VSS | supply | 3.0 to 3.6 V analog, 1.2 V logic, one ground |
| IREF | input | 10 uA reference current, sunk to VSS |
| RANGE | input | high: 1.0 mA full scale, low: 200 uA; static, with a 2 us settling budget after an edge |
| D[7:0], CLK, RST_N | input | code, 2 MS/s clock, asynchronous reset to code 0 |
| IOUTP, IOUTN | output | code x LSB and its complement |

## Tools

The project needs these on PATH: ngspice 45, Yosys with read_slang, the IHP SG13G2 kit under PDK_ROOT (default /opt/pdk), Python 3 with venv, and `signoff`, the project's sign-off tool. Only a run whose last line is SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the pending list (`signoff/pending`).

Two commands do everything on a fresh machine:

    make          # the whole circuit at tt: both full scales and the codes missed
    make check    # the measurement tests and `signoff run signoff/alodac.toml`

`make sim BENCH=ratio CORNER=slow_cold` runs one bench at one corner, `make blocks` runs the block benches at the three corners and `make va` measures the kit's V'_A. CI runs `.ci/run`, which installs what is missing and calls `make check`.

## Results

We take every figure below from the schematic (no layout is drawn yet), in the sign-off run (`make check`) of 2026-12-25 on commit a076ced. Linearity is the worst of 8 mismatch samples at each corner, and a row with three corners gives the worst of them. Rows for the model, the logic bench and the flow are not built yet and stand in `signoff/pending`.

| Row | Limit | Figure | Corner | Run | View |
|---|---|---|---|---|---|
| inl_hi | at most 1.0 LSB | 0.104 LSB | slow_cold, sample 4 | make check, a076ced | schematic |
| inl_lo | at most 1.0 LSB | 0.231 LSB | slow_cold, sample 5 | make check, a076ced | schematic |
| dnl_hi | at most 0.5 LSB | 0.105 LSB | slow_cold, sample 4 | make check, a076ced | schematic |
| dnl_lo | at most 0.5 LSB | 0.239 LSB | slow_cold, sample 8 | make check, a076ced | schematic |
| inl_hi_stretch, inl_lo_stretch | at most 0.5 LSB | 0.104 and 0.231 LSB | slow_cold | make check, a076ced | schematic |
| ratio | 4.95 to 5.05 | 4.999 to 5.000 | fast_hot (4.999) | make check, a076ced | schematic, not the extracted array |
| drift_hi | at most 1.5% | 0.156% | fast_hot | make check, a076ced | schematic |
| drift_lo | at most 1.5% | 0.177% | fast_hot | make check, a076ced | schematic |
| compliance_hi | at most 0.5% | 0.0009% | slow_cold | make check, a076ced | schematic |
| compliance_lo | at most 0.5% | 0.0010% | slow_cold | make check, a076ced | schematic |
| settle_hi | at most 250 ns | 149.3 ns | slow_cold | make check, a076ced | schematic |
| settle_lo | at most 250 ns | 117.6 ns | slow_cold | make check, a076ced | schematic |
| supply | at most 200 uA | 70.7 uA | tt | make check, a076ced | schematic |
| glitch_stretch | at most 5 pVs | 21.3 pVs, not met | tt | make check, a076ced | schematic |
| function_fs_hi | 980 to 1020 uA | 993.2 uA | tt | make check, a076ced | schematic |
| function_fs_lo | 196 to 204 uA | 198.6 uA | tt | make check, a076ced | schematic |
| function_codes | 0 codes missed | 0 | every corner | make check, a076ced | schematic |
| saturation_margin | at least 0.1 V | 0.146 V | slow_cold | make check, a076ced | schematic |
| rail_doubled | at most 0.1% | 0.0012% | fast_hot | make check, a076ced | schematic |
| iref_pin | at most 0.8 V | 0.728 V | tt | make check, a076ced | schematic |
| range_recovery_to_lo | at most 2 us | 1.12 us | fast_hot | make check, a076ced | schematic |
| range_recovery_to_hi | at most 2 us | 1.20 us | fast_hot | make check, a076ced | schematic |
| crossing_flips | 0 missed flips | 0 | every corner, AVDD crossed | signoff sim, 2026-12-25 | schematic |

The glitch stretch goal is missed because the two switch gates of a driver cross about 280 ps apart. The last six rows are the project's own, each holding a fix from the design review.

## Not built yet

The model, the logic bench and flow, the drawn array and the datasheet are still to come, and each stands in `signoff/pending`. Two rules hold for the drawn array:

- The array's AVDD mesh resistance, computed from its drawn mesh, vias and straps, stays in the schematic and in the extracted-array simulations as a distributed resistance, and a run that lacks it must fail. A capacitance-only extraction can't see the rail drop, which moves the range ratio.
- INL in both ranges at all three corners is rerun on the extracted array with that resistance, because the ratio can't show a drop pattern that cancels at code 255.

## Documents

- `doc/design_review.rst`: the findings of the design review of the plan, with the run that covers each.
- `doc/failures.md`: design failures met, with cause and fix.
- `signoff/pending`: every row not met and every part not built yet.
