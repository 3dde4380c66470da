# Crossing runs

Every transient of the whole circuit and each block's shortest bench were run once at the crossings of process, temperature and supply that the specification's ranges allow, outside CI. A run that stops before its end prints no figures and is listed as a failure. The crossing bench sets AVDD to 6.6 V less the corner's supply, so its runs ask for the crossed value. Run by `make crossings`, last at commit 4cdeb88, and each run names the commit it started from. The array is its extracted netlist in every run. The sign-off calls a figure 'on the schematic' because the reference, bias, range switch and drivers are not drawn.

| Bench | What it runs |
|---|---|
| function | whole circuit through the decoder, both ranges and both RANGE edges |
| settle | whole core, full-scale steps in both ranges |
| glitch | whole circuit through the decoder, ten code changes |
| supply | whole circuit through the decoder, code 128 |
| crossing | drivers and range switch on the whole core |
| ratio | reference, bias, array, range switch (DC) |
| compliance | array headroom |

The crossing of passives against transistors (slow transistors with best-case passives, and the reverse) is not run, because a corner ties its resistor and capacitor corner to its process and `signoff sim --at` moves only the supply, the temperature and parameters. The kit passives in the analog core are the output bus wires (6 Ohm and 60 fF to each pin), the drivers' MIM feedthrough capacitors and the array's supply mesh (the kit's Rparasitic), whose drop the ratio runs below print as mesh_drop_mv against its 0.1 mV row.

## Runs

| Crossing | AVDD (V) | DVDD (V) | Bench | Command | Commit | Exit |
|---|---|---|---|---|---|---|
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | function | `signoff sim signoff/alodac.toml function --corner slow_cold --at vdd=3.6` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | settle | `signoff sim signoff/alodac.toml settle --corner slow_cold --at vdd=3.6` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | glitch | `signoff sim signoff/alodac.toml glitch --corner slow_cold --at vdd=3.6` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | supply | `signoff sim signoff/alodac.toml supply --corner slow_cold --at vdd=3.6` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at vdd=3.6` | 4cdeb88 | 1 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at vdd=3.6` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | function | `signoff sim signoff/alodac.toml function --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | settle | `signoff sim signoff/alodac.toml settle --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | glitch | `signoff sim signoff/alodac.toml glitch --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | supply | `signoff sim signoff/alodac.toml supply --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 1 |
| slow, cold, AVDD 3.6 V | 3.6 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at vdd=3.6 --at dvdd=1.32` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | function | `signoff sim signoff/alodac.toml function --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | settle | `signoff sim signoff/alodac.toml settle --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | glitch | `signoff sim signoff/alodac.toml glitch --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | supply | `signoff sim signoff/alodac.toml supply --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at vdd=3 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | function | `signoff sim signoff/alodac.toml function --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | settle | `signoff sim signoff/alodac.toml settle --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | glitch | `signoff sim signoff/alodac.toml glitch --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | supply | `signoff sim signoff/alodac.toml supply --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| fast, hot, AVDD 3.0 V | 3 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at vdd=3` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | function | `signoff sim signoff/alodac.toml function --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | settle | `signoff sim signoff/alodac.toml settle --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | glitch | `signoff sim signoff/alodac.toml glitch --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | supply | `signoff sim signoff/alodac.toml supply --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3.6 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at temp=125` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | function | `signoff sim signoff/alodac.toml function --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | settle | `signoff sim signoff/alodac.toml settle --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | glitch | `signoff sim signoff/alodac.toml glitch --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | supply | `signoff sim signoff/alodac.toml supply --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3.6 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| slow, hot | 3 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner slow_cold --at temp=125 --at dvdd=1.32` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | function | `signoff sim signoff/alodac.toml function --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | settle | `signoff sim signoff/alodac.toml settle --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | glitch | `signoff sim signoff/alodac.toml glitch --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | supply | `signoff sim signoff/alodac.toml supply --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3 | 1.08 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.08 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at temp=-40 --at dvdd=1.08` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | function | `signoff sim signoff/alodac.toml function --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | settle | `signoff sim signoff/alodac.toml settle --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | glitch | `signoff sim signoff/alodac.toml glitch --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | supply | `signoff sim signoff/alodac.toml supply --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3 | 1.32 | crossing | `signoff sim signoff/alodac.toml crossing --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | ratio | `signoff sim signoff/alodac.toml ratio --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |
| fast, cold | 3.6 | 1.32 | compliance | `signoff sim signoff/alodac.toml compliance --corner fast_hot --at temp=-40` | 4cdeb88 | 0 |

## Figures

- function slow_cold vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, code_errors=0, worst_code_lsb=0.0044925, recovery_to_lo_us=0.65882, recovery_to_hi_us=1.1176, codes_judged=8
- settle slow_cold vdd=3.6: settle_rise_hi_ns=117.63, settle_fall_hi_ns=117.25, settle_hi_ns=117.63, settle_step_hi_v=1.7869, settle_rise_lo_ns=117.02, settle_fall_lo_ns=117.36, settle_lo_ns=117.36, settle_step_lo_v=0.35737
- glitch slow_cold vdd=3.6: cell_move_0_to_1_mv=-7.8807, area_0_to_1_pvs=5.7506, area_1_to_0_pvs=6.1795, area_15_to_16_pvs=29.583, area_16_to_15_pvs=33.293, area_127_to_128_pvs=19.696, area_128_to_127_pvs=22.939, area_239_to_240_pvs=18.89, area_240_to_239_pvs=10.722, area_254_to_255_pvs=8.124, area_255_to_254_pvs=7.5338, glitch_area_pvs=19.696, glitch_down_area_pvs=22.939, skew_ps=104.27, skew_down_ps=112.7, worst_area_pvs=33.293
- supply slow_cold vdd=3.6: iavdd=-0.0010829, idvdd=-5.1645e-07, ioutp=0.0004983, ioutn=0.00049441, i_supply_ua=90.71, i_steered_ua=992.71
- crossing slow_cold: avdd_v=3.6, held_hi_ua=436.02, held_lo_ua=87.202, fs_ratio=5.0001, worst_error_lsb=0.00090914, range_to_lo_error_lsb=0.00026778, range_to_hi_error_lsb=0.0003981, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5.0001, mesh_drop_mv=0.015453, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.75, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0019933
- compliance slow_cold vdd=3.6: fs_change_hi_pct=3.4478e-05, fs_change_lo_pct=2.874e-05, margin_main_v=0.14631, margin_range_v=0.14634, margin_replica_v=0.14572, margin_cascode_v=0.94095, sat_margin_min_v=0.14572
- function slow_cold dvdd=1.32 vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, code_errors=0, worst_code_lsb=0.0044903, recovery_to_lo_us=0.65757, recovery_to_hi_us=1.1178, codes_judged=8
- settle slow_cold dvdd=1.32 vdd=3.6: settle_rise_hi_ns=117.24, settle_fall_hi_ns=116.9, settle_hi_ns=117.24, settle_step_hi_v=1.7869, settle_rise_lo_ns=116.62, settle_fall_lo_ns=116.93, settle_lo_ns=116.93, settle_step_lo_v=0.35737
- glitch slow_cold dvdd=1.32 vdd=3.6: cell_move_0_to_1_mv=-7.8807, area_0_to_1_pvs=5.8134, area_1_to_0_pvs=6.4391, area_15_to_16_pvs=26.248, area_16_to_15_pvs=26.244, area_127_to_128_pvs=16.291, area_128_to_127_pvs=15.705, area_239_to_240_pvs=14.902, area_240_to_239_pvs=16.773, area_254_to_255_pvs=8.3224, area_255_to_254_pvs=7.7107, glitch_area_pvs=16.291, glitch_down_area_pvs=15.705, skew_ps=54.558, skew_down_ps=62.282, worst_area_pvs=26.248
- supply slow_cold dvdd=1.32 vdd=3.6: iavdd=-0.0010829, idvdd=-6.7476e-07, ioutp=0.0004983, ioutn=0.00049441, i_supply_ua=90.869, i_steered_ua=992.71
- crossing slow_cold dvdd=1.32: avdd_v=3.6, held_hi_ua=436.02, held_lo_ua=87.202, fs_ratio=5.0001, worst_error_lsb=0.0010274, range_to_lo_error_lsb=0.00019264, range_to_hi_error_lsb=0.00099278, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 vdd=3.6: fs_hi_ua=992.72, fs_lo_ua=198.54, fs_ratio=5.0001, mesh_drop_mv=0.015453, viref_hi_v=0.82148, viref_lo_v=0.82148, fs_hi_rail2_ua=992.75, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0019933
- compliance slow_cold dvdd=1.32 vdd=3.6: fs_change_hi_pct=3.5e-05, fs_change_lo_pct=2.9157e-05, margin_main_v=0.14631, margin_range_v=0.14634, margin_replica_v=0.14572, margin_cascode_v=0.94095, sat_margin_min_v=0.14572
- function fast_hot dvdd=1.08 vdd=3.0: fs_hi_ua=994.37, fs_lo_ua=198.91, code_errors=0, worst_code_lsb=0.013118, recovery_to_lo_us=1.0425, recovery_to_hi_us=1.3436, codes_judged=8
- settle fast_hot dvdd=1.08 vdd=3.0: settle_rise_hi_ns=168.42, settle_fall_hi_ns=117.27, settle_hi_ns=168.42, settle_step_hi_v=1.7898, settle_rise_lo_ns=115.7, settle_fall_lo_ns=117.06, settle_lo_ns=117.06, settle_step_lo_v=0.35803
- glitch fast_hot dvdd=1.08 vdd=3.0: cell_move_0_to_1_mv=-402.96, area_0_to_1_pvs=195.37, area_1_to_0_pvs=16.871, area_15_to_16_pvs=214.6, area_16_to_15_pvs=384.63, area_127_to_128_pvs=37.262, area_128_to_127_pvs=28.311, area_239_to_240_pvs=168.86, area_240_to_239_pvs=576.33, area_254_to_255_pvs=211.7, area_255_to_254_pvs=60.428, glitch_area_pvs=37.262, glitch_down_area_pvs=28.311, skew_ps=67.865, skew_down_ps=60.317, worst_area_pvs=576.33
- supply fast_hot dvdd=1.08 vdd=3.0: iavdd=-0.0010736, idvdd=-2.4684e-06, ioutp=0.00049914, ioutn=0.00049524, i_supply_ua=81.673, i_steered_ua=994.38
- crossing fast_hot dvdd=1.08: avdd_v=3, held_hi_ua=436.68, held_lo_ua=87.371, fs_ratio=4.998, worst_error_lsb=0.023247, range_to_lo_error_lsb=0.00063226, range_to_hi_error_lsb=0.023247, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 vdd=3.0: fs_hi_ua=994.4, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.027287, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.43, fs_ratio_rail2=4.9993, rail2_shift_pct=0.0028564
- compliance fast_hot dvdd=1.08 vdd=3.0: fs_change_hi_pct=0.0010341, fs_change_lo_pct=0.0031306, margin_main_v=0.17373, margin_range_v=0.17374, margin_replica_v=0.17218, margin_cascode_v=0.50045, sat_margin_min_v=0.17218
- function fast_hot vdd=3.0: fs_hi_ua=994.37, fs_lo_ua=198.91, code_errors=0, worst_code_lsb=0.013122, recovery_to_lo_us=1.0422, recovery_to_hi_us=1.3436, codes_judged=8
- settle fast_hot vdd=3.0: settle_rise_hi_ns=168.26, settle_fall_hi_ns=117.03, settle_hi_ns=168.26, settle_step_hi_v=1.7898, settle_rise_lo_ns=115.55, settle_fall_lo_ns=116.93, settle_lo_ns=116.93, settle_step_lo_v=0.35803
- glitch fast_hot vdd=3.0: cell_move_0_to_1_mv=-402.96, area_0_to_1_pvs=196.48, area_1_to_0_pvs=13.213, area_15_to_16_pvs=200.48, area_16_to_15_pvs=374.43, area_127_to_128_pvs=33.687, area_128_to_127_pvs=39.071, area_239_to_240_pvs=156.06, area_240_to_239_pvs=590.56, area_254_to_255_pvs=212.22, area_255_to_254_pvs=56.713, glitch_area_pvs=33.687, glitch_down_area_pvs=39.071, skew_ps=172.2, skew_down_ps=165.65, worst_area_pvs=590.56
- supply fast_hot vdd=3.0: iavdd=-0.0010736, idvdd=-3.5367e-06, ioutp=0.00049914, ioutn=0.00049524, i_supply_ua=82.741, i_steered_ua=994.38
- crossing fast_hot: avdd_v=3, held_hi_ua=436.68, held_lo_ua=87.371, fs_ratio=4.998, worst_error_lsb=0.023213, range_to_lo_error_lsb=0.00060065, range_to_hi_error_lsb=0.023213, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot vdd=3.0: fs_hi_ua=994.4, fs_lo_ua=198.91, fs_ratio=4.9991, mesh_drop_mv=0.027287, viref_hi_v=0.60072, viref_lo_v=0.60072, fs_hi_rail2_ua=994.43, fs_ratio_rail2=4.9993, rail2_shift_pct=0.0028571
- compliance fast_hot vdd=3.0: fs_change_hi_pct=0.0010339, fs_change_lo_pct=0.0031284, margin_main_v=0.17373, margin_range_v=0.17374, margin_replica_v=0.17218, margin_cascode_v=0.50045, sat_margin_min_v=0.17218
- function slow_cold temp=125.0: fs_hi_ua=993.3, fs_lo_ua=198.67, code_errors=0, worst_code_lsb=0.029147, recovery_to_lo_us=0.96797, recovery_to_hi_us=1.3693, codes_judged=8
- settle slow_cold temp=125.0: settle_rise_hi_ns=145.64, settle_fall_hi_ns=118.07, settle_hi_ns=145.64, settle_step_hi_v=1.7879, settle_rise_lo_ns=115.79, settle_fall_lo_ns=117.38, settle_lo_ns=117.38, settle_step_lo_v=0.35761
- glitch slow_cold temp=125.0: cell_move_0_to_1_mv=-188.27, area_0_to_1_pvs=63.081, area_1_to_0_pvs=4.2511, area_15_to_16_pvs=53.464, area_16_to_15_pvs=97.999, area_127_to_128_pvs=31.786, area_128_to_127_pvs=24.488, area_239_to_240_pvs=54.078, area_240_to_239_pvs=128.94, area_254_to_255_pvs=108.65, area_255_to_254_pvs=40.87, glitch_area_pvs=31.786, glitch_down_area_pvs=24.488, skew_ps=87.898, skew_down_ps=75.543, worst_area_pvs=128.94
- supply slow_cold temp=125.0: iavdd=-0.001071, idvdd=-6.0706e-07, ioutp=0.00049858, ioutn=0.00049469, i_supply_ua=78.363, i_steered_ua=993.27
- crossing slow_cold temp=125.0: avdd_v=3.6, held_hi_ua=436.39, held_lo_ua=87.316, fs_ratio=4.9978, worst_error_lsb=0.044973, range_to_lo_error_lsb=0.00019363, range_to_hi_error_lsb=0.044973, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold temp=125.0: fs_hi_ua=993.32, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.027257, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.36, fs_ratio_rail2=4.9999, rail2_shift_pct=0.0028651
- compliance slow_cold temp=125.0: fs_change_hi_pct=0.00053858, fs_change_lo_pct=0.0017907, margin_main_v=0.17627, margin_range_v=0.1763, margin_replica_v=0.17553, margin_cascode_v=0.44086, sat_margin_min_v=0.17553
- function slow_cold dvdd=1.32 temp=125.0: fs_hi_ua=993.3, fs_lo_ua=198.67, code_errors=0, worst_code_lsb=0.029145, recovery_to_lo_us=0.96733, recovery_to_hi_us=1.3692, codes_judged=8
- settle slow_cold dvdd=1.32 temp=125.0: settle_rise_hi_ns=145.31, settle_fall_hi_ns=117.53, settle_hi_ns=145.31, settle_step_hi_v=1.7879, settle_rise_lo_ns=115.47, settle_fall_lo_ns=117.05, settle_lo_ns=117.05, settle_step_lo_v=0.35761
- glitch slow_cold dvdd=1.32 temp=125.0: cell_move_0_to_1_mv=-188.27, area_0_to_1_pvs=62.921, area_1_to_0_pvs=4.4499, area_15_to_16_pvs=50.138, area_16_to_15_pvs=89.821, area_127_to_128_pvs=31.865, area_128_to_127_pvs=19.776, area_239_to_240_pvs=60.606, area_240_to_239_pvs=138.93, area_254_to_255_pvs=108.75, area_255_to_254_pvs=41.995, glitch_area_pvs=31.865, glitch_down_area_pvs=19.776, skew_ps=152.72, skew_down_ps=141.76, worst_area_pvs=138.93
- supply slow_cold dvdd=1.32 temp=125.0: iavdd=-0.001071, idvdd=-9.5669e-07, ioutp=0.00049858, ioutn=0.00049469, i_supply_ua=78.713, i_steered_ua=993.27
- crossing slow_cold dvdd=1.32 temp=125.0: avdd_v=3.6, held_hi_ua=436.39, held_lo_ua=87.316, fs_ratio=4.9978, worst_error_lsb=0.044567, range_to_lo_error_lsb=0.00018911, range_to_hi_error_lsb=0.044567, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio slow_cold dvdd=1.32 temp=125.0: fs_hi_ua=993.32, fs_lo_ua=198.68, fs_ratio=4.9997, mesh_drop_mv=0.027257, viref_hi_v=0.69871, viref_lo_v=0.69871, fs_hi_rail2_ua=993.36, fs_ratio_rail2=4.9999, rail2_shift_pct=0.002865
- compliance slow_cold dvdd=1.32 temp=125.0: fs_change_hi_pct=0.00053852, fs_change_lo_pct=0.0017906, margin_main_v=0.17627, margin_range_v=0.1763, margin_replica_v=0.17553, margin_cascode_v=0.44086, sat_margin_min_v=0.17553
- function fast_hot dvdd=1.08 temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, code_errors=0, worst_code_lsb=0.0020588, recovery_to_lo_us=0.46388, recovery_to_hi_us=1.0852, codes_judged=8
- settle fast_hot dvdd=1.08 temp=-40.0: settle_rise_hi_ns=121.5, settle_fall_hi_ns=116.64, settle_hi_ns=121.5, settle_step_hi_v=1.7896, settle_rise_lo_ns=116.78, settle_fall_lo_ns=117.04, settle_lo_ns=117.04, settle_step_lo_v=0.35791
- glitch fast_hot dvdd=1.08 temp=-40.0: cell_move_0_to_1_mv=-28.96, area_0_to_1_pvs=6.7368, area_1_to_0_pvs=14.761, area_15_to_16_pvs=56.234, area_16_to_15_pvs=11.173, area_127_to_128_pvs=43.121, area_128_to_127_pvs=19.619, area_239_to_240_pvs=39.577, area_240_to_239_pvs=44.014, area_254_to_255_pvs=36.464, area_255_to_254_pvs=27.886, glitch_area_pvs=43.121, glitch_down_area_pvs=19.619, skew_ps=87.441, skew_down_ps=92.058, worst_area_pvs=56.234
- supply fast_hot dvdd=1.08 temp=-40.0: iavdd=-0.0010875, idvdd=-6.1844e-07, ioutp=0.00049905, ioutn=0.00049515, i_supply_ua=93.885, i_steered_ua=994.21
- crossing fast_hot dvdd=1.08 temp=-40.0: avdd_v=3, held_hi_ua=436.23, held_lo_ua=87.243, fs_ratio=5.0001, worst_error_lsb=0.0010053, range_to_lo_error_lsb=0.00025041, range_to_hi_error_lsb=0.00098684, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot dvdd=1.08 temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, fs_ratio=5.0001, mesh_drop_mv=0.015476, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.24, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0022619
- compliance fast_hot dvdd=1.08 temp=-40.0: fs_change_hi_pct=4.5797e-05, fs_change_lo_pct=5.2093e-05, margin_main_v=0.14599, margin_range_v=0.14602, margin_replica_v=0.14497, margin_cascode_v=1.1603, sat_margin_min_v=0.14497
- function fast_hot temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, code_errors=0, worst_code_lsb=0.0020582, recovery_to_lo_us=0.45888, recovery_to_hi_us=1.0852, codes_judged=8
- settle fast_hot temp=-40.0: settle_rise_hi_ns=121.3, settle_fall_hi_ns=116.38, settle_hi_ns=121.3, settle_step_hi_v=1.7896, settle_rise_lo_ns=116.61, settle_fall_lo_ns=116.77, settle_lo_ns=116.77, settle_step_lo_v=0.35791
- glitch fast_hot temp=-40.0: cell_move_0_to_1_mv=-28.961, area_0_to_1_pvs=6.8209, area_1_to_0_pvs=15.079, area_15_to_16_pvs=50.822, area_16_to_15_pvs=17.244, area_127_to_128_pvs=37.662, area_128_to_127_pvs=28.188, area_239_to_240_pvs=33.878, area_240_to_239_pvs=52.328, area_254_to_255_pvs=36.554, area_255_to_254_pvs=28.276, glitch_area_pvs=37.662, glitch_down_area_pvs=28.188, skew_ps=19.237, skew_down_ps=24.13, worst_area_pvs=52.328
- supply fast_hot temp=-40.0: iavdd=-0.0010875, idvdd=-1.1704e-06, ioutp=0.00049905, ioutn=0.00049515, i_supply_ua=94.437, i_steered_ua=994.21
- crossing fast_hot temp=-40.0: avdd_v=3, held_hi_ua=436.23, held_lo_ua=87.243, fs_ratio=5.0002, worst_error_lsb=0.0014886, range_to_lo_error_lsb=0.00029124, range_to_hi_error_lsb=0.0014558, edges=6, level_misses=0, latch_misses=0, vcasr_misses=0, nominal_misses=0, ratio_misses=0, flip_misses=0
- ratio fast_hot temp=-40.0: fs_hi_ua=994.21, fs_lo_ua=198.84, fs_ratio=5.0001, mesh_drop_mv=0.015476, viref_hi_v=0.72168, viref_lo_v=0.72168, fs_hi_rail2_ua=994.24, fs_ratio_rail2=5.0002, rail2_shift_pct=0.0022619
- compliance fast_hot temp=-40.0: fs_change_hi_pct=4.5798e-05, fs_change_lo_pct=5.2103e-05, margin_main_v=0.14599, margin_range_v=0.14602, margin_replica_v=0.14497, margin_cascode_v=1.1603, sat_margin_min_v=0.14497

## Rows

| Row | Limit | Worst | Unit | Where | Least | Greatest | Status |
|---|---|---|---|---|---|---|---|
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 992.72 | uA | slow_cold vdd=3.6 | 992.72 | 992.72 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.54 | uA | slow_cold vdd=3.6 | 198.54 | 198.54 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | slow_cold vdd=3.6 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.65882 | us | slow_cold vdd=3.6 | 0.65882 | 0.65882 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.1176 | us | slow_cold vdd=3.6 | 1.1176 | 1.1176 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 117.63 | ns | slow_cold vdd=3.6 | 117.63 | 117.63 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 117.36 | ns | slow_cold vdd=3.6 | 117.36 | 117.36 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 19.696 | pVs | slow_cold vdd=3.6 | 19.696 | 19.696 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 33.293 | pVs | slow_cold vdd=3.6 | 33.293 | 33.293 | met on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 90.71 | uA | slow_cold vdd=3.6 | 90.71 | 90.71 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | slow_cold vdd=3.6 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0019933 | % | slow_cold vdd=3.6 | 0.0019933 | 0.0019933 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015453 | mV | slow_cold vdd=3.6 | 0.015453 | 0.015453 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.54 | uA | slow_cold vdd=3.6 | 198.54 | 198.54 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 3.4478e-05 | % | slow_cold vdd=3.6 | 3.4478e-05 | 3.4478e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 2.874e-05 | % | slow_cold vdd=3.6 | 2.874e-05 | 2.874e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 992.72 | uA | slow_cold dvdd=1.32 vdd=3.6 | 992.72 | 992.72 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.54 | uA | slow_cold dvdd=1.32 vdd=3.6 | 198.54 | 198.54 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | slow_cold dvdd=1.32 vdd=3.6 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.65757 | us | slow_cold dvdd=1.32 vdd=3.6 | 0.65757 | 0.65757 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.1178 | us | slow_cold dvdd=1.32 vdd=3.6 | 1.1178 | 1.1178 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 117.24 | ns | slow_cold dvdd=1.32 vdd=3.6 | 117.24 | 117.24 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 116.93 | ns | slow_cold dvdd=1.32 vdd=3.6 | 116.93 | 116.93 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 16.291 | pVs | slow_cold dvdd=1.32 vdd=3.6 | 16.291 | 16.291 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 26.248 | pVs | slow_cold dvdd=1.32 vdd=3.6 | 26.248 | 26.248 | met on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 90.869 | uA | slow_cold dvdd=1.32 vdd=3.6 | 90.869 | 90.869 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | slow_cold dvdd=1.32 vdd=3.6 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0019933 | % | slow_cold dvdd=1.32 vdd=3.6 | 0.0019933 | 0.0019933 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015453 | mV | slow_cold dvdd=1.32 vdd=3.6 | 0.015453 | 0.015453 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.54 | uA | slow_cold dvdd=1.32 vdd=3.6 | 198.54 | 198.54 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.82148 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.82148 | 0.82148 | missed on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 3.5e-05 | % | slow_cold dvdd=1.32 vdd=3.6 | 3.5e-05 | 3.5e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 2.9157e-05 | % | slow_cold dvdd=1.32 vdd=3.6 | 2.9157e-05 | 2.9157e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14572 | V | slow_cold dvdd=1.32 vdd=3.6 | 0.14572 | 0.14572 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 994.37 | uA | fast_hot dvdd=1.08 vdd=3.0 | 994.37 | 994.37 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.91 | uA | fast_hot dvdd=1.08 vdd=3.0 | 198.91 | 198.91 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | fast_hot dvdd=1.08 vdd=3.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 1.0425 | us | fast_hot dvdd=1.08 vdd=3.0 | 1.0425 | 1.0425 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.3436 | us | fast_hot dvdd=1.08 vdd=3.0 | 1.3436 | 1.3436 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 168.42 | ns | fast_hot dvdd=1.08 vdd=3.0 | 168.42 | 168.42 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 117.06 | ns | fast_hot dvdd=1.08 vdd=3.0 | 117.06 | 117.06 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 37.262 | pVs | fast_hot dvdd=1.08 vdd=3.0 | 37.262 | 37.262 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 576.33 | pVs | fast_hot dvdd=1.08 vdd=3.0 | 576.33 | 576.33 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 81.673 | uA | fast_hot dvdd=1.08 vdd=3.0 | 81.673 | 81.673 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot dvdd=1.08 vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028564 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0028564 | 0.0028564 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027287 | mV | fast_hot dvdd=1.08 vdd=3.0 | 0.027287 | 0.027287 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.91 | uA | fast_hot dvdd=1.08 vdd=3.0 | 198.91 | 198.91 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0010341 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0010341 | 0.0010341 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0031306 | % | fast_hot dvdd=1.08 vdd=3.0 | 0.0031306 | 0.0031306 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17218 | V | fast_hot dvdd=1.08 vdd=3.0 | 0.17218 | 0.17218 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 994.37 | uA | fast_hot vdd=3.0 | 994.37 | 994.37 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.91 | uA | fast_hot vdd=3.0 | 198.91 | 198.91 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | fast_hot vdd=3.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 1.0422 | us | fast_hot vdd=3.0 | 1.0422 | 1.0422 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.3436 | us | fast_hot vdd=3.0 | 1.3436 | 1.3436 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 168.26 | ns | fast_hot vdd=3.0 | 168.26 | 168.26 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 116.93 | ns | fast_hot vdd=3.0 | 116.93 | 116.93 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 33.687 | pVs | fast_hot vdd=3.0 | 33.687 | 33.687 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 590.56 | pVs | fast_hot vdd=3.0 | 590.56 | 590.56 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 82.741 | uA | fast_hot vdd=3.0 | 82.741 | 82.741 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9991 |  | fast_hot vdd=3.0 | 4.9991 | 4.9991 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028571 | % | fast_hot vdd=3.0 | 0.0028571 | 0.0028571 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027287 | mV | fast_hot vdd=3.0 | 0.027287 | 0.027287 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.91 | uA | fast_hot vdd=3.0 | 198.91 | 198.91 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.60072 | V | fast_hot vdd=3.0 | 0.60072 | 0.60072 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.0010339 | % | fast_hot vdd=3.0 | 0.0010339 | 0.0010339 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0031284 | % | fast_hot vdd=3.0 | 0.0031284 | 0.0031284 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17218 | V | fast_hot vdd=3.0 | 0.17218 | 0.17218 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 993.3 | uA | slow_cold temp=125.0 | 993.3 | 993.3 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.67 | uA | slow_cold temp=125.0 | 198.67 | 198.67 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | slow_cold temp=125.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.96797 | us | slow_cold temp=125.0 | 0.96797 | 0.96797 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.3693 | us | slow_cold temp=125.0 | 1.3693 | 1.3693 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 145.64 | ns | slow_cold temp=125.0 | 145.64 | 145.64 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 117.38 | ns | slow_cold temp=125.0 | 117.38 | 117.38 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 31.786 | pVs | slow_cold temp=125.0 | 31.786 | 31.786 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 128.94 | pVs | slow_cold temp=125.0 | 128.94 | 128.94 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 78.363 | uA | slow_cold temp=125.0 | 78.363 | 78.363 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0028651 | % | slow_cold temp=125.0 | 0.0028651 | 0.0028651 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027257 | mV | slow_cold temp=125.0 | 0.027257 | 0.027257 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.68 | uA | slow_cold temp=125.0 | 198.68 | 198.68 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00053858 | % | slow_cold temp=125.0 | 0.00053858 | 0.00053858 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0017907 | % | slow_cold temp=125.0 | 0.0017907 | 0.0017907 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17553 | V | slow_cold temp=125.0 | 0.17553 | 0.17553 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 993.3 | uA | slow_cold dvdd=1.32 temp=125.0 | 993.3 | 993.3 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.67 | uA | slow_cold dvdd=1.32 temp=125.0 | 198.67 | 198.67 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | slow_cold dvdd=1.32 temp=125.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.96733 | us | slow_cold dvdd=1.32 temp=125.0 | 0.96733 | 0.96733 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.3692 | us | slow_cold dvdd=1.32 temp=125.0 | 1.3692 | 1.3692 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 145.31 | ns | slow_cold dvdd=1.32 temp=125.0 | 145.31 | 145.31 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 117.05 | ns | slow_cold dvdd=1.32 temp=125.0 | 117.05 | 117.05 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 31.865 | pVs | slow_cold dvdd=1.32 temp=125.0 | 31.865 | 31.865 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 138.93 | pVs | slow_cold dvdd=1.32 temp=125.0 | 138.93 | 138.93 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 78.713 | uA | slow_cold dvdd=1.32 temp=125.0 | 78.713 | 78.713 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | slow_cold dvdd=1.32 temp=125.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 4.9997 |  | slow_cold dvdd=1.32 temp=125.0 | 4.9997 | 4.9997 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.002865 | % | slow_cold dvdd=1.32 temp=125.0 | 0.002865 | 0.002865 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.027257 | mV | slow_cold dvdd=1.32 temp=125.0 | 0.027257 | 0.027257 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.68 | uA | slow_cold dvdd=1.32 temp=125.0 | 198.68 | 198.68 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.69871 | V | slow_cold dvdd=1.32 temp=125.0 | 0.69871 | 0.69871 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 0.00053852 | % | slow_cold dvdd=1.32 temp=125.0 | 0.00053852 | 0.00053852 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 0.0017906 | % | slow_cold dvdd=1.32 temp=125.0 | 0.0017906 | 0.0017906 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.17553 | V | slow_cold dvdd=1.32 temp=125.0 | 0.17553 | 0.17553 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 994.21 | uA | fast_hot dvdd=1.08 temp=-40.0 | 994.21 | 994.21 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.84 | uA | fast_hot dvdd=1.08 temp=-40.0 | 198.84 | 198.84 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | fast_hot dvdd=1.08 temp=-40.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.46388 | us | fast_hot dvdd=1.08 temp=-40.0 | 0.46388 | 0.46388 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.0852 | us | fast_hot dvdd=1.08 temp=-40.0 | 1.0852 | 1.0852 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 121.5 | ns | fast_hot dvdd=1.08 temp=-40.0 | 121.5 | 121.5 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 117.04 | ns | fast_hot dvdd=1.08 temp=-40.0 | 117.04 | 117.04 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 43.121 | pVs | fast_hot dvdd=1.08 temp=-40.0 | 43.121 | 43.121 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 56.234 | pVs | fast_hot dvdd=1.08 temp=-40.0 | 56.234 | 56.234 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 93.885 | uA | fast_hot dvdd=1.08 temp=-40.0 | 93.885 | 93.885 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot dvdd=1.08 temp=-40.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | fast_hot dvdd=1.08 temp=-40.0 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0022619 | % | fast_hot dvdd=1.08 temp=-40.0 | 0.0022619 | 0.0022619 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015476 | mV | fast_hot dvdd=1.08 temp=-40.0 | 0.015476 | 0.015476 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.84 | uA | fast_hot dvdd=1.08 temp=-40.0 | 198.84 | 198.84 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 4.5797e-05 | % | fast_hot dvdd=1.08 temp=-40.0 | 4.5797e-05 | 4.5797e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 5.2093e-05 | % | fast_hot dvdd=1.08 temp=-40.0 | 5.2093e-05 | 5.2093e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot dvdd=1.08 temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |
| full scale of the 1.0 mA range, whole circuit | at least 980, at most 1020 | 994.21 | uA | fast_hot temp=-40.0 | 994.21 | 994.21 | met on the schematic |
| full scale of the 200 uA range, whole circuit | at least 196, at most 204 | 198.84 | uA | fast_hot temp=-40.0 | 198.84 | 198.84 | met on the schematic |
| codes of the sequence, in both ranges, settled more than 0.5 LSB from their line, or not reached | at most 0 | 0 |  | fast_hot temp=-40.0 | 0 | 0 | met on the schematic |
| output back within 0.5 LSB after RANGE falls, code 255 | at most 2 | 0.45888 | us | fast_hot temp=-40.0 | 0.45888 | 0.45888 | met on the schematic |
| output back within 0.5 LSB after RANGE rises, code 255 | at most 2 | 1.0852 | us | fast_hot temp=-40.0 | 1.0852 | 1.0852 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 1.0 mA range | at most 250 | 121.3 | ns | fast_hot temp=-40.0 | 121.3 | 121.3 | met on the schematic |
| full-scale step to within 0.5 LSB, worse of rise and fall, 200 uA range | at most 250 | 116.77 | ns | fast_hot temp=-40.0 | 116.77 | 116.77 | met on the schematic |
| stretch goal: glitch area of the 127 to 128 transition | at most 5 | 37.662 | pVs | fast_hot temp=-40.0 | 37.662 | 37.662 | missed on the schematic (stretch) |
| stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range | at most 50 | 52.328 | pVs | fast_hot temp=-40.0 | 52.328 | 52.328 | missed on the schematic (stretch) |
| AVDD and DVDD current less all steered array current, mid-code | at most 200 | 94.437 | uA | fast_hot temp=-40.0 | 94.437 | 94.437 | met on the schematic |
| driver and range-switch level shifters that fail to flip or settle, with AVDD at the other end of its range (3.6 V slow and cold, 3.0 V fast and hot) | at most 0 | 0 |  | fast_hot temp=-40.0 | 0 | 0 | met on the schematic |
| full scale of the 1.0 mA range over that of the 200 uA range, extracted array | at least 4.95, at most 5.05 | 5.0001 |  | fast_hot temp=-40.0 | 5.0001 | 5.0001 | met on the schematic |
| range-ratio change with the array's supply mesh doubled | at most 0.1 | 0.0022619 | % | fast_hot temp=-40.0 | 0.0022619 | 0.0022619 | met on the schematic |
| drop from the AVDD pin to the lowest column supply piece of the array, code 255, 1.0 mA range; a run without the mesh reads zero | at least 0.001, at most 0.1 | 0.015476 | mV | fast_hot temp=-40.0 | 0.015476 | 0.015476 | met on the schematic |
| full scale of the 200 uA range at code 255, DC, the limits of function_fs_lo | at least 196, at most 204 | 198.84 | uA | fast_hot temp=-40.0 | 198.84 | 198.84 | met on the schematic |
| reference pin voltage, one V_GS | at most 0.8 | 0.72168 | V | fast_hot temp=-40.0 | 0.72168 | 0.72168 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 1.0 mA range | at most 0.5 | 4.5798e-05 | % | fast_hot temp=-40.0 | 4.5798e-05 | 4.5798e-05 | met on the schematic |
| full-scale change as a source moves the output from 0 to 1.8 V, 200 uA range | at most 0.5 | 5.2103e-05 | % | fast_hot temp=-40.0 | 5.2103e-05 | 5.2103e-05 | met on the schematic |
| least V_SD - V_DSsat of a main, a range and a replica source finger, 1.8 V out | at least 0.1 | 0.14497 | V | fast_hot temp=-40.0 | 0.14497 | 0.14497 | met on the schematic |

## Failures

- stretch goal: glitch area of the 127 to 128 transition: 19.696 pVs against at most 5, at slow_cold vdd=3.6. A stretch goal, which gates nothing.
- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold vdd=3.6. The row holds at tt only, so this miss does not bind.
- stretch goal: glitch area of the 127 to 128 transition: 16.291 pVs against at most 5, at slow_cold dvdd=1.32 vdd=3.6. A stretch goal, which gates nothing.
- reference pin voltage, one V_GS: 0.82148 V against at most 0.8, at slow_cold dvdd=1.32 vdd=3.6. The row holds at tt only, so this miss does not bind.
- stretch goal: glitch area of the 127 to 128 transition: 37.262 pVs against at most 5, at fast_hot dvdd=1.08 vdd=3.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 576.33 pVs against at most 50, at fast_hot dvdd=1.08 vdd=3.0. A stretch goal, which gates nothing.
- stretch goal: glitch area of the 127 to 128 transition: 33.687 pVs against at most 5, at fast_hot vdd=3.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 590.56 pVs against at most 50, at fast_hot vdd=3.0. A stretch goal, which gates nothing.
- stretch goal: glitch area of the 127 to 128 transition: 31.786 pVs against at most 5, at slow_cold temp=125.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 128.94 pVs against at most 50, at slow_cold temp=125.0. A stretch goal, which gates nothing.
- stretch goal: glitch area of the 127 to 128 transition: 31.865 pVs against at most 5, at slow_cold dvdd=1.32 temp=125.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 138.93 pVs against at most 50, at slow_cold dvdd=1.32 temp=125.0. A stretch goal, which gates nothing.
- stretch goal: glitch area of the 127 to 128 transition: 43.121 pVs against at most 5, at fast_hot dvdd=1.08 temp=-40.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 56.234 pVs against at most 50, at fast_hot dvdd=1.08 temp=-40.0. A stretch goal, which gates nothing.
- stretch goal: glitch area of the 127 to 128 transition: 37.662 pVs against at most 5, at fast_hot temp=-40.0. A stretch goal, which gates nothing.
- stretch goal: worst glitch area of the code changes 0 to 1, 15 to 16, 127 to 128, 239 to 240 and 254 to 255, both ways, 1.0 mA range: 52.328 pVs against at most 50, at fast_hot temp=-40.0. A stretch goal, which gates nothing.
