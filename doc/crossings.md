# Crossing runs

Each block's shortest bench was run once at the crossings of process, temperature and supply that the specification's ranges allow, outside CI. The crossing bench sets AVDD to 6.6 V less the corner's supply, so its runs ask for the crossed value. Run by `make crossings` at commit ecf17df. The array is its extracted netlist in every run. The sign-off calls a figure 'on the schematic' because the reference, bias, range switch and drivers are not drawn.

| Bench | Blocks |
|---|---|
| ratio | reference, bias, array, range switch (DC) |
| compliance | array headroom |
| crossing | drivers and range switch on the whole core |

The crossing of passives against transistors (slow transistors with best-case passives, and the reverse) is not run, because a corner ties its resistor and capacitor corner to its process and `signoff sim --at` moves only the supply, the temperature and parameters. The kit passives in the analog core are the output bus wires (6 Ohm and 60 fF to each pin), the drivers' MIM feedthrough capacitors and the array's supply mesh (the kit's Rparasitic), whose drop the ratio runs below print as mesh_drop_mv against its 0.1 mV row.

## Runs

| Crossing | AVDD (V) | DVDD (V) | Bench | Command | Exit |
|---|---|---|---|---|---|
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at vdd=3.6` | 1 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at vdd=3.6` | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold` | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 1 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at dvdd=1.32` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at vdd=3 --at dvdd=1.08` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at vdd=3 --at dvdd=1.08` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at dvdd=1.08` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at vdd=3` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at vdd=3` | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot` | 0 |
| slow, hot | 3 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at temp=125` | 0 |
| slow, hot | 3 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at temp=125` | 0 |
| slow, hot | 3.6 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at temp=125` | 0 |
| slow, hot | 3 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at temp=125 --at dvdd=1.32` | 0 |
| slow, hot | 3 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at temp=125 --at dvdd=1.32` | 0 |
| slow, hot | 3.6 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at temp=125 --at dvdd=1.32` | 0 |
| fast, cold | 3.6 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at temp=-40 --at dvdd=1.08` | 0 |
| fast, cold | 3.6 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at temp=-40 --at dvdd=1.08` | 0 |
| fast, cold | 3 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at temp=-40 --at dvdd=1.08` | 0 |
| fast, cold | 3.6 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at temp=-40` | 0 |
| fast, cold | 3.6 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at temp=-40` | 0 |
| fast, cold | 3 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at temp=-40` | 0 |

## Figures

- ratio slow_cold vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5.0001, mesh_drop_mv=0.015453, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.75, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0019933
- compliance slow_cold vdd=3.6: fs_change_hi_pct=3.4478e-05, fs_change_lo_pct=2.874e-05, margin_main_v=0.14631, margin_range_v=0.14634, margin_replica_v=0.14572, margin_cascode_v=0.94087, sat_margin_min_v=0.14572
- crossing slow_cold: avdd_v=3.6, held_hi_ua=435.3, held_lo_ua=87.202, fs_ratio=4.9919, worst_error_lsb=0.20808, range_to_lo_error_lsb=3.0478e-05, range_to_hi_error_lsb=0.18475, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5.0001, mesh_drop_mv=0.015453, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.75, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0019933
- compliance slow_cold dvdd=1.32 vdd=3.6: fs_change_hi_pct=3.5e-05, fs_change_lo_pct=2.9157e-05, margin_main_v=0.14631, margin_range_v=0.14634, margin_replica_v=0.14572, margin_cascode_v=0.94087, sat_margin_min_v=0.14572
- crossing slow_cold dvdd=1.32: avdd_v=3.6, held_hi_ua=435.3, held_lo_ua=87.202, fs_ratio=4.9919, worst_error_lsb=0.20815, range_to_lo_error_lsb=2.9918e-05, range_to_hi_error_lsb=0.18481, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 vdd=3.0: fs_hi_ua=994.4, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.027287, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.43, fs_ratio_rail2=4.9993, rail2_shift_pct=0.0028564
- compliance fast_hot dvdd=1.08 vdd=3.0: fs_change_hi_pct=0.0010341, fs_change_lo_pct=0.0031306, margin_main_v=0.17373, margin_range_v=0.17374, margin_replica_v=0.17219, margin_cascode_v=0.50045, sat_margin_min_v=0.17219
- crossing fast_hot dvdd=1.08: avdd_v=3, held_hi_ua=435.98, held_lo_ua=87.371, fs_ratio=4.99, worst_error_lsb=0.21352, range_to_lo_error_lsb=0.0020938, range_to_hi_error_lsb=0.20664, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot vdd=3.0: fs_hi_ua=994.4, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.027287, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.43, fs_ratio_rail2=4.9993, rail2_shift_pct=0.0028571
- compliance fast_hot vdd=3.0: fs_change_hi_pct=0.0010339, fs_change_lo_pct=0.0031284, margin_main_v=0.17373, margin_range_v=0.17374, margin_replica_v=0.17219, margin_cascode_v=0.50045, sat_margin_min_v=0.17219
- crossing fast_hot: avdd_v=3, held_hi_ua=435.98, held_lo_ua=87.371, fs_ratio=4.99, worst_error_lsb=0.21351, range_to_lo_error_lsb=0.0020913, range_to_hi_error_lsb=0.20663, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold temp=125.0: fs_hi_ua=993.32, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.027257, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.36, fs_ratio_rail2=4.9999, rail2_shift_pct=0.0028651
- compliance slow_cold temp=125.0: fs_change_hi_pct=0.00053858, fs_change_lo_pct=0.0017907, margin_main_v=0.17627, margin_range_v=0.1763, margin_replica_v=0.17553, margin_cascode_v=0.44087, sat_margin_min_v=0.17553
- crossing slow_cold temp=125.0: avdd_v=3.6, held_hi_ua=435.05, held_lo_ua=87.316, fs_ratio=4.9825, worst_error_lsb=0.40881, range_to_lo_error_lsb=0.0013321, range_to_hi_error_lsb=0.39031, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 temp=125.0: fs_hi_ua=993.32, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.027257, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.36, fs_ratio_rail2=4.9999, rail2_shift_pct=0.002865
- compliance slow_cold dvdd=1.32 temp=125.0: fs_change_hi_pct=0.00053852, fs_change_lo_pct=0.0017906, margin_main_v=0.17627, margin_range_v=0.1763, margin_replica_v=0.17553, margin_cascode_v=0.44087, sat_margin_min_v=0.17553
- crossing slow_cold dvdd=1.32 temp=125.0: avdd_v=3.6, held_hi_ua=435.05, held_lo_ua=87.316, fs_ratio=4.9825, worst_error_lsb=0.40881, range_to_lo_error_lsb=0.0013262, range_to_hi_error_lsb=0.3903, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, fs_ratio=5.0001, mesh_drop_mv=0.015476, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.24, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0022619
- compliance fast_hot dvdd=1.08 temp=-40.0: fs_change_hi_pct=4.5797e-05, fs_change_lo_pct=5.2093e-05, margin_main_v=0.14599, margin_range_v=0.14602, margin_replica_v=0.14497, margin_cascode_v=1.1603, sat_margin_min_v=0.14497
- crossing fast_hot dvdd=1.08 temp=-40.0: avdd_v=3, held_hi_ua=435.93, held_lo_ua=87.243, fs_ratio=4.9967, worst_error_lsb=0.085711, range_to_lo_error_lsb=7.1793e-06, range_to_hi_error_lsb=0.076307, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, fs_ratio=5.0001, mesh_drop_mv=0.015476, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.24, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0022619
- compliance fast_hot temp=-40.0: fs_change_hi_pct=4.5798e-05, fs_change_lo_pct=5.2103e-05, margin_main_v=0.14599, margin_range_v=0.14602, margin_replica_v=0.14497, margin_cascode_v=1.1603, sat_margin_min_v=0.14497
- crossing fast_hot temp=-40.0: avdd_v=3, held_hi_ua=435.93, held_lo_ua=87.243, fs_ratio=4.9967, worst_error_lsb=0.085782, range_to_lo_error_lsb=7.6197e-06, range_to_hi_error_lsb=0.076371, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | slow_cold vdd=3.6 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0019933 | % | slow_cold vdd=3.6 | 0.0019933 | 0.0019933 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015453 | mV | slow_cold vdd=3.6 | 0.015453 | 0.015453 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 3.4478e-05 | % | slow_cold vdd=3.6 | 3.4478e-05 | 3.4478e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 2.874e-05 | % | slow_cold vdd=3.6 | 2.874e-05 | 2.874e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | slow_cold dvdd=1.32 vdd=3.6 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0019933 | % | slow_cold dvdd=1.32 vdd=3.6 | 0.0019933 | 0.0019933 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015453 | mV | slow_cold dvdd=1.32 vdd=3.6 | 0.015453 | 0.015453 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 3.5e-05 | % | slow_cold dvdd=1.32 vdd=3.6 | 3.5e-05 | 3.5e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 2.9157e-05 | % | slow_cold dvdd=1.32 vdd=3.6 | 2.9157e-05 | 2.9157e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot dvdd=1.08 vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028564 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0028564 | 0.0028564 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027287 | mV | fast_hot dvdd=1.08 vdd=3.0 | 0.027287 | 0.027287 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0010341 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0010341 | 0.0010341 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0031306 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0031306 | 0.0031306 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17219 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.17219 | 0.17219 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028571 | % | fast_hot vdd=3.0 | 0.0028571 | 0.0028571 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027287 | mV | fast_hot vdd=3.0 | 0.027287 | 0.027287 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0010339 | % | fast_hot vdd=3.0 | 0.0010339 | 0.0010339 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0031284 | % | fast_hot vdd=3.0 | 0.0031284 | 0.0031284 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17219 | V | fast_hot vdd=3.0 | 0.17219 | 0.17219 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028651 | % | slow_cold temp=125.0 | 0.0028651 | 0.0028651 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027257 | mV | slow_cold temp=125.0 | 0.027257 | 0.027257 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00053858 | % | slow_cold temp=125.0 | 0.00053858 | 0.00053858 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0017907 | % | slow_cold temp=125.0 | 0.0017907 | 0.0017907 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17553 | V | slow_cold temp=125.0 | 0.17553 | 0.17553 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold dvdd=1.32 temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.002865 | % | slow_cold dvdd=1.32 temp=125.0 | 0.002865 | 0.002865 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027257 | mV | slow_cold dvdd=1.32 temp=125.0 | 0.027257 | 0.027257 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold dvdd=1.32 temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00053852 | % | slow_cold dvdd=1.32 temp=125.0 | 0.00053852 | 0.00053852 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0017906 | % | slow_cold dvdd=1.32 temp=125.0 | 0.0017906 | 0.0017906 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17553 | V | slow_cold dvdd=1.32 temp=125.0 | 0.17553 | 0.17553 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | fast_hot dvdd=1.08 temp=-40.0 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0022619 | % | fast_hot dvdd=1.08 temp=-40.0 | 0.0022619 | 0.0022619 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015476 | mV | fast_hot dvdd=1.08 temp=-40.0 | 0.015476 | 0.015476 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 4.5797e-05 | % | fast_hot dvdd=1.08 temp=-40.0 | 4.5797e-05 | 4.5797e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 5.2093e-05 | % | fast_hot dvdd=1.08 temp=-40.0 | 5.2093e-05 | 5.2093e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 temp=-40.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | fast_hot temp=-40.0 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0022619 | % | fast_hot temp=-40.0 | 0.0022619 | 0.0022619 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015476 | mV | fast_hot temp=-40.0 | 0.015476 | 0.015476 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 4.5798e-05 | % | fast_hot temp=-40.0 | 4.5798e-05 | 4.5798e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 5.2103e-05 | % | fast_hot temp=-40.0 | 5.2103e-05 | 5.2103e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot temp=-40.0 | 0 | 0 | met on the schematic |

## Failures

- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold vdd=3.6. The row holds at tt only, so this miss does not bind.
- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold dvdd=1.32 vdd=3.6. The row holds at tt only, so this miss does not bind.
