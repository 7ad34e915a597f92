# Crossings

The corners tt, ss and ff move process, supply, temperature and passives together. The specification's ranges also allow them apart, so we run each block's shortest bench once, outside CI, at four crossings of those ranges. The process keeps its own model file and the other three move.

| Crossing | Process | vdd | Temperature | rscale and cscale |
|---|---|---|---|---|
| ss_cold | ss | 0.665 V | -40 °C | 1.2 |
| ff_hot_low | ff | 0.665 V | 125 °C | 0.8 |
| ss_fast_passives | ss | 0.665 V | 125 °C | 0.8 |
| ff_slow_passives | ff | 0.735 V | -40 °C | 1.2 |

The constant-gm bias sets I_CP by 1/R of an ideal resistor and by temperature, so the passives move the pump's current and headroom as well as its wire loads. I_CP at code 10 is 25 µA at ss_cold and ff_slow_passives, and 66 to 68 µA at ff_hot_low and ss_fast_passives, against 40 µA at tt.

## Running

`make crossings` runs `benches/crossings.py`. It writes a configuration in `build/crossings/` that includes `signoff/onefold.toml` and adds one corner for each crossing, then runs `signoff sim` for every bench and crossing on one core, two at a time. `--bench` and `--crossing` run some benches or crossings alone. Only their cells below are replaced, and the other cells keep the commit of the run that made them.

`signoff sim --at` was not used, because it cannot reach every bench. It sets vdd, temp or a corner parameter, and several `--at` can be given together. For a deck bench (refbuf, pfd, outbuf, counter) it refuses rscale and cscale, since only the bench deck itself is searched for the parameter and our decks use it inside the cells. A corner of our own reaches the command benches and the deck benches alike.

The script judges nothing itself. `signoff sim` judges every row of the bench at the crossing and leaves `spec/table.md` and `spec/values.csv` in the run's folder, and the table below copies each row's limit, worst value and status from those two files. A run fails when `signoff sim` exits non-zero, when it leaves no table, or when a row has no status or a value has no row in the table. The script rewrites the tables after each run, lists every failed run under them, and exits non-zero when any run it made has failed.

The capture bench is not on the list, because its rows are now printed by the model bench, which is not run at the crossings.

`signoff sim` judges every row of a bench, including rows held at tt alone. loop_bandwidth_typical is such a row, so its misses at ff_hot_low and ss_fast_passives are shown as the sign-off printed them and gate nothing. They make the bandwidth runs there exit 1.

## Results

These are schematic runs, one `signoff sim` on one core for each bench and crossing. CPU minutes are those of the signoff process and every ngspice run it waited for. Every bench of the list except bandwidth was run again at commits e2158ad, 86783c3 and 153ac16, before the loop capacitor went from 0.64 to 0.85 pF, and the bandwidth bench at 76124a4 with that change (ff_slow_passives with the settling run's stall retry, committed after it) with the sign-off's tables, so no cell of the earlier table is left. That table, of commits a6e37f6, eab53c3 and d07347b, was judged by the script's own judge before the sign-off's tables were used. For pump, pump_overlap, vmon and dline its figures are the same as these.

<!-- crossings table -->
| Bench | Row | Limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|
| pump | pump_mismatch | at most 2 % | 1.4312, met on the schematic | 1.5003, met on the schematic | 4.7956, missed on the schematic | 1.8429, met on the schematic |
| pump | pump_mismatch_stretch | at most 1 % | 1.4312, missed on the schematic (stretch) | 1.5003, missed on the schematic (stretch) | 4.7956, missed on the schematic (stretch) | 1.8429, missed on the schematic (stretch) |
| pump | pump_samples | at least 30 | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic | 30, met on the schematic |
| pump | pump_leakage | at most 5 nA | 0.0333, met on the schematic | 0.3787, met on the schematic | 0.4958, met on the schematic | 0.0656, met on the schematic |
| pump_settle | pump_settling | at most 200 ns | 94.77, met on the schematic | 70.27, met on the schematic | 72.99, met on the schematic | 64.8, met on the schematic |
| pump_settle | pump_drift | at most 0.2 % | 0.001, met on the schematic | 0.0004, met on the schematic | 0.0002, met on the schematic | 0.0002, met on the schematic |
| pump_overlap | pump_overlap_275 | at least -1, at most 1 ps | 0.0208, met on the schematic | 0.4061, met on the schematic | 0.6382, met on the schematic | 0.4954, met on the schematic |
| pump_overlap | pump_overlap_390 | at least -1, at most 1 ps | -0.2885, met on the schematic | -0.5953, met on the schematic | -1.6763, missed on the schematic | 0.1173, met on the schematic |
| refbuf | refbuf_skew | at least -0.5, at most 0.5 ps | 0.0033472, met on the schematic | -0.00051598, met on the schematic | 0.00076408, met on the schematic | 0.00063502, met on the schematic |
| pfd | pfd_gate_skew | at least -0.5, at most 0.5 ps | -0.0013961, met on the schematic | 0.0068246, met on the schematic | 0.0059857, met on the schematic | -0.00080921, met on the schematic |
| pfd | pfd_reset | at least 20, at most 30 ps | 32.163, missed on the schematic | 23.128, met on the schematic | 31.655, missed on the schematic | 20.141, met on the schematic |
| pfd | pfd_outw_inside | at most 0.1 V | 7.9107e-08, met on the schematic | 5.637e-05, met on the schematic | 4.5968e-05, met on the schematic | 3.1474e-08, met on the schematic |
| pfd | pfd_outw_outside | at least 0.6 V | 0.665, met on the schematic | 0.66496, met on the schematic | 0.66497, met on the schematic | 0.735, met on the schematic |
| pfd | pfd_late_pull | at least 10 ps | 47.638, met on the schematic | 51.639, met on the schematic | 46.843, met on the schematic | 53.483, met on the schematic |
| pfd_late | pfd_late_charge | at most 1 | 0.8069, met on the schematic | 0.7141, met on the schematic | 0.8014, met on the schematic | 0.8162, met on the schematic |
| pfd_late | pfd_late_sign | at least -1, at most -1 | -1, met on the schematic | -1, met on the schematic | -1, met on the schematic | -1, met on the schematic |
| outbuf | outbuf_edge | at most 20 ps | 14.15, met on the schematic | 11.645, met on the schematic | 18.199, met on the schematic | 8.0862, met on the schematic |
| counter | sel_rise_window | at least -0.375, at most -0.125 T | -0.27964, met on the schematic | -0.29328, met on the schematic | -0.26128, met on the schematic | -0.31128, met on the schematic |
| counter | sel_fall_window | at least 0.125, at most 0.375 T | 0.2714, met on the schematic | 0.2462, met on the schematic | 0.29058, met on the schematic | 0.217, met on the schematic |
| counter | sel_rise_window_n16_3g0 | at least -0.375, at most -0.125 T | -0.3, met on the schematic | -0.3099, met on the schematic | -0.28665, met on the schematic | -0.32336, met on the schematic |
| counter | sel_fall_window_n16_3g0 | at least 0.125, at most 0.375 T | 0.23361, met on the schematic | 0.21482, met on the schematic | 0.24819, met on the schematic | 0.19284, met on the schematic |
| counter | sel_rise_window_n16_5g0 | at least -0.375, at most -0.125 T | -0.25931, met on the schematic | -0.27693, met on the schematic | -0.2335, met on the schematic | -0.30086, met on the schematic |
| counter | sel_fall_window_n16_5g0 | at least 0.125, at most 0.375 T | 0.30904, met on the schematic | 0.27733, met on the schematic | 0.33198, met on the schematic | 0.24122, met on the schematic |
| counter | sel_rise_window_n20_5g5 | at least -0.375, at most -0.125 T | -0.24819, met on the schematic | -0.26847, met on the schematic | -0.21813, met on the schematic | -0.29417, met on the schematic |
| counter | sel_fall_window_n20_5g5 | at least 0.125, at most 0.375 T | 0.32753, met on the schematic | 0.29321, met on the schematic | 0.35217, met on the schematic | 0.2529, met on the schematic |
| counter | counter_ratio_12 | at least 12, at most 12 | 12, met on the schematic | 12, met on the schematic | 12, met on the schematic | 12, met on the schematic |
| counter | counter_ratio_20 | at least 20, at most 20 | 20, met on the schematic | 20, met on the schematic | 20, met on the schematic | 20, met on the schematic |
| counter | inj_release | at most 100 ps | 58.002, met on the schematic | 47.754, met on the schematic | 63.832, met on the schematic | 39.05, met on the schematic |
| counter | inj_release_stalled | at most 0 | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic | 0, met on the schematic |
| counter | inj_release_free_run | at least 3 | 5, met on the schematic | 7, met on the schematic | 5, met on the schematic | 10, met on the schematic |
| counter | inj_release_sel_low | at most 0.1 | 0.007233, met on the schematic | 0.010544, met on the schematic | 0.0096419, met on the schematic | 0.0093363, met on the schematic |
| vmon | vmon_vhi_threshold | at least 0.25, at most 0.45 V | 0.3896, met on the schematic | 0.38941, met on the schematic | 0.38941, met on the schematic | 0.4306, met on the schematic |
| vmon | vmon_vlo_threshold | at least 0.25, at most 0.45 V | 0.27547, met on the schematic | 0.27546, met on the schematic | 0.27397, met on the schematic | 0.30481, met on the schematic |
| vmon | vmon_threshold_order | at least 0 mV | 114.13, met on the schematic | 113.94, met on the schematic | 115.44, met on the schematic | 125.79, met on the schematic |
| vmon | vmon_step | at most 0.1 mV | 0.000255, met on the schematic | 0.000534, met on the schematic | 0.000425, met on the schematic | 0.000316, met on the schematic |
| dline | band_overlap | at least 20 % | 54.11, met on the schematic | 44.04, met on the schematic | 54.4, met on the schematic | 42.84, met on the schematic |
| dline | reach_low | at most 3 GHz | 0.9106, met on the schematic | 1.6136, met on the schematic | 1.0641, met on the schematic | 1.6862, met on the schematic |
| dline | reach_high | at least 5 GHz | 6.3075, met on the schematic | 7.5847, met on the schematic | 5.5993, met on the schematic | 10.097, met on the schematic |
| dline | trim_step | at most 0.25 % | 0.00322, met on the schematic | 0.00545, met on the schematic | 0.00512, met on the schematic | 0.00364, met on the schematic |
| bandwidth | loop_bandwidth | at most 25 MHz | 5.384, met on the schematic | 23.173, met on the schematic | 23.016, met on the schematic | 5.33, met on the schematic |
| bandwidth | loop_bandwidth_typical | at least 4, at most 12 MHz | 4.947, met on the schematic | 20.627, missed on the schematic | 21.679, missed on the schematic | 5.129, met on the schematic |

CPU minutes of each run and the commit it ran at, with the exit code of `signoff sim` when it is not 0:

| Bench | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| pump | 0.77, 86783c3 | 0.29, 86783c3 | 0.23, 86783c3, exit 1 | 0.62, 86783c3 |
| pump_settle | 0.53, 153ac16 | 0.34, 153ac16 | 0.34, 153ac16 | 0.35, 153ac16 |
| pump_overlap | 0.39, 86783c3 | 0.40, 86783c3 | 0.43, 86783c3, exit 1 | 0.43, 86783c3 |
| refbuf | 0.23, e2158ad | 0.23, e2158ad | 0.22, e2158ad | 0.22, e2158ad |
| pfd | 1.71, 86783c3, exit 1 | 1.45, 86783c3 | 1.27, 86783c3, exit 1 | 1.32, 86783c3 |
| pfd_late | 1.19, 86783c3 | 1.24, 86783c3 | 1.47, 86783c3 | 1.47, 86783c3 |
| outbuf | 0.04, e2158ad | 0.05, e2158ad | 0.04, e2158ad | 0.04, e2158ad |
| counter | 2.60, 86783c3 | 2.41, 86783c3 | 2.51, 86783c3 | 2.76, 86783c3 |
| vmon | 0.35, 86783c3 | 0.35, 86783c3 | 0.32, 86783c3 | 0.35, 86783c3 |
| dline | 3.21, 86783c3 | 3.74, 86783c3 | 2.31, 86783c3 | 3.51, 86783c3 |
| bandwidth | 2.56, 76124a4 | 2.51, 76124a4, exit 1 | 1.91, 76124a4, exit 1 | 2.73, 76124a4 with local changes |
| Sum | 13.6 | 13.0 | 11.1 | 13.8 |
<!-- end of crossings table -->

## Failures

Three rows miss at a crossing. Four runs met their rows only through the bench's rerun of a stalled simulation.

- **Pump at ss_fast_passives.** Mismatch is 4.80 % against 2 % and the overlap offset at 0.39 V is -1.68 ps against 1 ps. I_CP rises to 68 µA while the drop across the drain reference stays near its ss value, so the up stack runs out of headroom at high vctrl and its current follows the dump follower's offset. A larger up stack (1.51 % here) with wider follower loads (0.76 and -0.83 ps here) improves mismatch at every corner, but it makes the operating point of the pfd_late bench fail at ff and it takes overlap margin at tt and ff. The note on the pump at fast passives in the failures folder gives the sizings and their figures. Not mended, and listed under `crossings` in `signoff/pending`.
- **PFD reset pulse at ss_cold and ss_fast_passives.** The pulse is 32.2 and 31.7 ps against 20 to 30 ps. The cause is that of the open pfd_reset row at ss, where a gate delay moves more between the corners than the budget allows. Not mended, and listed.
- **pump_settle at ss_cold (mended).** The release deck, on Gear at 200 ps, stopped with a time step too small at 0.92 ns in the supply ramp, on the up driver's node `xup.upmid`. The bench now runs a stalled release deck again at 100 ps. It settles in 94.8 ns there, within 0.04 ns of a 50 ps run.
- **pfd_late at ss_cold and ff_slow_passives.** The late run's operating point fails at both, so the run starts from the settled node voltages (`uic`). The rows are met (0.807 and 0.816), but the pump current in that run is 21.4 and 14.9 µA against about 25 µA, and the first, idle period holds -0.88 and -0.85 fC. This is the fault that `pfd_late_ff_start` in `signoff/pending` describes at ff, so the late ratios at these two crossings come from a pump that had not settled.
- **dline at ss_cold (mended).** The slow-band run stalls at its 5 ps step and is run again at the corner's own step (3 ps), where every row is met.
