# Crossing runs

Each block's shortest bench was run once at the crossings of process, temperature and supply that the specification's ranges allow, outside CI. The crossing bench sets AVDD to 6.6 V less the corner's supply, so its runs ask for the crossed value. Run by `make crossings` at commit 780cbcd.

| Bench | Blocks |
|---|---|
| ratio | reference, bias, array, range switch (DC) |
| compliance | array headroom |
| crossing | drivers and range switch on the whole core |

The crossing of passives against transistors (slow transistors with best-case passives, and the reverse) is not run. The only kit passives in the analog core are the output bus wires (6 Ohm and 60 fF to each pin), and the array's supply mesh is plain resistors that follow no resistor corner.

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

- ratio slow_cold vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5, mesh_drop_mv=0.019919, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.74, fs_ratio_rail2=5.0001, rail2_shift_pct=0.0014689
- compliance slow_cold vdd=3.6: fs_change_hi_pct=0.00051417, fs_change_lo_pct=0.00065098, margin_main_v=0.14672, margin_range_v=0.14672, margin_replica_v=0.14572, margin_cascode_v=1.2755, sat_margin_min_v=0.14572
- crossing slow_cold: avdd_v=3.6, held_hi_ua=435.5, held_lo_ua=87.203, fs_ratio=4.9941, worst_error_lsb=0.15062, range_to_lo_error_lsb=6.3079e-05, range_to_hi_error_lsb=0.13342, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5, mesh_drop_mv=0.019919, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.74, fs_ratio_rail2=5.0001, rail2_shift_pct=0.0014694
- compliance slow_cold dvdd=1.32 vdd=3.6: fs_change_hi_pct=0.00051422, fs_change_lo_pct=0.00065025, margin_main_v=0.14672, margin_range_v=0.14672, margin_replica_v=0.14572, margin_cascode_v=1.2755, sat_margin_min_v=0.14572
- crossing slow_cold dvdd=1.32: avdd_v=3.6, held_hi_ua=435.5, held_lo_ua=87.203, fs_ratio=4.9941, worst_error_lsb=0.15062, range_to_lo_error_lsb=6.3241e-05, range_to_hi_error_lsb=0.13342, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 vdd=3.0: fs_hi_ua=994.39, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.035172, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.41, fs_ratio_rail2=4.9992, rail2_shift_pct=0.0023293
- compliance fast_hot dvdd=1.08 vdd=3.0: fs_change_hi_pct=0.0016863, fs_change_lo_pct=0.0043342, margin_main_v=0.17378, margin_range_v=0.17378, margin_replica_v=0.17218, margin_cascode_v=0.52613, sat_margin_min_v=0.17218
- crossing fast_hot dvdd=1.08: avdd_v=3, held_hi_ua=436.11, held_lo_ua=87.369, fs_ratio=4.9916, worst_error_lsb=0.17761, range_to_lo_error_lsb=0.0028641, range_to_hi_error_lsb=0.1685, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot vdd=3.0: fs_hi_ua=994.39, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.035172, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.41, fs_ratio_rail2=4.9992, rail2_shift_pct=0.0023306
- compliance fast_hot vdd=3.0: fs_change_hi_pct=0.0016862, fs_change_lo_pct=0.0043342, margin_main_v=0.17378, margin_range_v=0.17378, margin_replica_v=0.17218, margin_cascode_v=0.52613, sat_margin_min_v=0.17218
- crossing fast_hot: avdd_v=3, held_hi_ua=436.11, held_lo_ua=87.369, fs_ratio=4.9916, worst_error_lsb=0.17762, range_to_lo_error_lsb=0.0028609, range_to_hi_error_lsb=0.1685, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold temp=125.0: fs_hi_ua=993.31, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.035134, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.34, fs_ratio_rail2=4.9998, rail2_shift_pct=0.002005
- compliance slow_cold temp=125.0: fs_change_hi_pct=0.0013505, fs_change_lo_pct=0.002962, margin_main_v=0.17642, margin_range_v=0.17642, margin_replica_v=0.17552, margin_cascode_v=0.50432, sat_margin_min_v=0.17552
- crossing slow_cold temp=125.0: avdd_v=3.6, held_hi_ua=435.35, held_lo_ua=87.315, fs_ratio=4.986, worst_error_lsb=0.32785, range_to_lo_error_lsb=0.0022858, range_to_hi_error_lsb=0.30795, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 temp=125.0: fs_hi_ua=993.31, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.035134, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.34, fs_ratio_rail2=4.9998, rail2_shift_pct=0.0020051
- compliance slow_cold dvdd=1.32 temp=125.0: fs_change_hi_pct=0.0013506, fs_change_lo_pct=0.002962, margin_main_v=0.17642, margin_range_v=0.17642, margin_replica_v=0.17552, margin_cascode_v=0.50432, sat_margin_min_v=0.17552
- crossing slow_cold dvdd=1.32 temp=125.0: avdd_v=3.6, held_hi_ua=435.35, held_lo_ua=87.315, fs_ratio=4.986, worst_error_lsb=0.32782, range_to_lo_error_lsb=0.0022781, range_to_hi_error_lsb=0.30792, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 temp=-40.0: fs_hi_ua=994.2, fs_lo_ua=198.84, fs_ratio=5, mesh_drop_mv=0.019948, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.23, fs_ratio_rail2=5.0001, rail2_shift_pct=0.0014932
- compliance fast_hot dvdd=1.08 temp=-40.0: fs_change_hi_pct=0.00075455, fs_change_lo_pct=0.00094514, margin_main_v=0.14616, margin_range_v=0.14616, margin_replica_v=0.14497, margin_cascode_v=1.2982, sat_margin_min_v=0.14497
- crossing fast_hot dvdd=1.08 temp=-40.0: avdd_v=3, held_hi_ua=436, held_lo_ua=87.244, fs_ratio=4.9975, worst_error_lsb=0.065314, range_to_lo_error_lsb=8.0712e-05, range_to_hi_error_lsb=0.057995, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot temp=-40.0: fs_hi_ua=994.2, fs_lo_ua=198.84, fs_ratio=5, mesh_drop_mv=0.019948, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.23, fs_ratio_rail2=5.0001, rail2_shift_pct=0.0014932
- compliance fast_hot temp=-40.0: fs_change_hi_pct=0.00075449, fs_change_lo_pct=0.00094512, margin_main_v=0.14616, margin_range_v=0.14616, margin_replica_v=0.14497, margin_cascode_v=1.2982, sat_margin_min_v=0.14497
- crossing fast_hot temp=-40.0: avdd_v=3, held_hi_ua=436, held_lo_ua=87.244, fs_ratio=4.9975, worst_error_lsb=0.065319, range_to_lo_error_lsb=8.1367e-05, range_to_hi_error_lsb=0.057999, edges=10, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5 |  | slow_cold vdd=3.6 | 5 | 5 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0014689 | % | slow_cold vdd=3.6 | 0.0014689 | 0.0014689 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.019919 | mV | slow_cold vdd=3.6 | 0.019919 | 0.019919 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00051417 | % | slow_cold vdd=3.6 | 0.00051417 | 0.00051417 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.00065098 | % | slow_cold vdd=3.6 | 0.00065098 | 0.00065098 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5 |  | slow_cold dvdd=1.32 vdd=3.6 | 5 | 5 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0014694 | % | slow_cold dvdd=1.32 vdd=3.6 | 0.0014694 | 0.0014694 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.019919 | mV | slow_cold dvdd=1.32 vdd=3.6 | 0.019919 | 0.019919 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00051422 | % | slow_cold dvdd=1.32 vdd=3.6 | 0.00051422 | 0.00051422 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.00065025 | % | slow_cold dvdd=1.32 vdd=3.6 | 0.00065025 | 0.00065025 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot dvdd=1.08 vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0023293 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0023293 | 0.0023293 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.035172 | mV | fast_hot dvdd=1.08 vdd=3.0 | 0.035172 | 0.035172 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0016863 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0016863 | 0.0016863 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0043342 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0043342 | 0.0043342 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17218 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.17218 | 0.17218 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0023306 | % | fast_hot vdd=3.0 | 0.0023306 | 0.0023306 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.035172 | mV | fast_hot vdd=3.0 | 0.035172 | 0.035172 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0016862 | % | fast_hot vdd=3.0 | 0.0016862 | 0.0016862 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0043342 | % | fast_hot vdd=3.0 | 0.0043342 | 0.0043342 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17218 | V | fast_hot vdd=3.0 | 0.17218 | 0.17218 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.002005 | % | slow_cold temp=125.0 | 0.002005 | 0.002005 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.035134 | mV | slow_cold temp=125.0 | 0.035134 | 0.035134 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0013505 | % | slow_cold temp=125.0 | 0.0013505 | 0.0013505 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.002962 | % | slow_cold temp=125.0 | 0.002962 | 0.002962 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17552 | V | slow_cold temp=125.0 | 0.17552 | 0.17552 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold dvdd=1.32 temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0020051 | % | slow_cold dvdd=1.32 temp=125.0 | 0.0020051 | 0.0020051 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.035134 | mV | slow_cold dvdd=1.32 temp=125.0 | 0.035134 | 0.035134 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold dvdd=1.32 temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0013506 | % | slow_cold dvdd=1.32 temp=125.0 | 0.0013506 | 0.0013506 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.002962 | % | slow_cold dvdd=1.32 temp=125.0 | 0.002962 | 0.002962 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17552 | V | slow_cold dvdd=1.32 temp=125.0 | 0.17552 | 0.17552 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5 |  | fast_hot dvdd=1.08 temp=-40.0 | 5 | 5 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0014932 | % | fast_hot dvdd=1.08 temp=-40.0 | 0.0014932 | 0.0014932 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.019948 | mV | fast_hot dvdd=1.08 temp=-40.0 | 0.019948 | 0.019948 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00075455 | % | fast_hot dvdd=1.08 temp=-40.0 | 0.00075455 | 0.00075455 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.00094514 | % | fast_hot dvdd=1.08 temp=-40.0 | 0.00094514 | 0.00094514 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 temp=-40.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5 |  | fast_hot temp=-40.0 | 5 | 5 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0014932 | % | fast_hot temp=-40.0 | 0.0014932 | 0.0014932 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.019948 | mV | fast_hot temp=-40.0 | 0.019948 | 0.019948 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00075449 | % | fast_hot temp=-40.0 | 0.00075449 | 0.00075449 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.00094512 | % | fast_hot temp=-40.0 | 0.00094512 | 0.00094512 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot temp=-40.0 | 0 | 0 | met on the schematic |

## Failures

- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold vdd=3.6. The row holds at tt only, so this miss does not bind.
- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold dvdd=1.32 vdd=3.6. The row holds at tt only, so this miss does not bind.
