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

`make crossings` runs `benches/crossings.py`. It writes a configuration in `build/crossings/` that includes `signoff/onefold.toml` and adds one corner for each crossing, then runs `signoff sim` for every bench and crossing on one core, three at a time. A single bench or crossing can be rerun with `--bench` and `--crossing`, and `--report-only` judges the saved logs again.

`signoff sim --at` was not used, because it cannot reach every bench. It sets vdd, temp or a corner parameter, and several `--at` can be given together. For a deck bench (refbuf, pfd, outbuf, counter) it refuses rscale and cscale, since only the bench deck itself is searched for the parameter and our decks use it inside the cells. A corner of our own reaches the command benches and the deck benches alike.

The script reads the figures from each bench's own log and judges them against the rows of the configuration and the limits file, taking the worst value where a figure is printed more than once. Rows held at named corners alone are left out, and stretch rows are shown but gate nothing. A run that fails, or a row whose figure is missing, is recorded as a failure. The script exits non-zero while any run has failed or any row is missed.

## Results

<!-- crossings table -->
| Bench | Row | Limit | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|---|---|
| pump | pump_mismatch | ≤ 2 % | 1.431 | 1.5 | **4.796 missed** | 1.843 |
| pump | pump_mismatch_stretch | ≤ 1 % | **1.431 missed** (stretch) | **1.5 missed** (stretch) | **4.796 missed** (stretch) | **1.843 missed** (stretch) |
| pump | pump_samples | ≥ 30 | 30 | 30 | 30 | 30 |
| pump | pump_leakage | ≤ 5 nA | 0.0333 | 0.3787 | 0.4958 | 0.0656 |
| pump_settle | pump_settling | ≤ 200 ns | 94.8 | 70.28 | 73.08 | 67.02 |
| pump_settle | pump_drift | ≤ 0.2 % | 0.001 | 0.0009 | 0.0003 | 0.1944 |
| pump_overlap | pump_overlap_275 | -1 to 1 ps | 0.0208 | 0.4061 | 0.6382 | 0.4954 |
| pump_overlap | pump_overlap_390 | -1 to 1 ps | -0.2885 | -0.5953 | **-1.676 missed** | 0.1173 |
| refbuf | refbuf_skew | at least -0.5, at most 0.5 ps | 0.0033472, met on the schematic | -0.00051598, met on the schematic | 0.00076408, met on the schematic | 0.00063502, met on the schematic |
| pfd | pfd_gate_skew | -0.5 to 0.5 ps | 8.42e-05 | 2.376e-05 | 7.446e-05 | 7.466e-05 |
| pfd | pfd_reset | 20 to 30 ps | **32.18 missed** | 23.15 | **31.63 missed** | 20.09 |
| pfd_late | pfd_late_charge | ≤ 1 | 0.8138 | 0.7216 | 0.8094 | 0.8183 |
| pfd_late | pfd_late_sign | -1 | -1 | -1 | -1 | -1 |
| outbuf | outbuf_edge | at most 20 ps | 14.15, met on the schematic | 11.645, met on the schematic | 18.199, met on the schematic | 8.0862, met on the schematic |
| counter | sel_rise_window | -0.375 to -0.125 T | -0.2434 | -0.263 | -0.2206 | -0.2887 |
| counter | sel_fall_window | 0.125 to 0.375 T | 0.2736 | 0.2484 | 0.2928 | 0.2192 |
| counter | sel_rise_window_n16_3g0 | -0.375 to -0.125 T | -0.2729 | -0.2871 | -0.256 | -0.3065 |
| counter | sel_fall_window_n16_3g0 | 0.125 to 0.375 T | 0.2352 | 0.2164 | 0.2497 | 0.1945 |
| counter | sel_rise_window_n16_5g0 | -0.375 to -0.125 T | -0.214 | -0.2387 | -0.1824 | -0.2714 |
| counter | sel_fall_window_n16_5g0 | 0.125 to 0.375 T | 0.3118 | 0.2801 | 0.3349 | 0.2439 |
| counter | sel_rise_window_n20_5g5 | -0.375 to -0.125 T | -0.1983 | -0.2264 | -0.1617 | -0.2624 |
| counter | sel_fall_window_n20_5g5 | 0.125 to 0.375 T | 0.3305 | 0.2962 | 0.3555 | 0.2558 |
| counter | counter_ratio_12 | 12 | 12 | 12 | 12 | 12 |
| counter | counter_ratio_20 | 20 | 20 | 20 | 20 | 20 |
| counter | inj_release | ≤ 100 ps | 40.78 | 34.17 | 45.29 | 28.14 |
| counter | inj_release_stalled | ≤ 0 | 0 | 0 | 0 | 0 |
| counter | inj_release_free_run | ≥ 3 | 6 | 7 | 5 | 10 |
| counter | inj_release_sel_low | ≤ 0.1 | 0.003839 | 0.005446 | 0.004795 | 0.005365 |
| vmon | vmon_vhi_threshold | 0.25 to 0.45 V | 0.3896 | 0.3894 | 0.3894 | 0.4306 |
| vmon | vmon_vlo_threshold | 0.25 to 0.45 V | 0.2755 | 0.2755 | 0.274 | 0.3048 |
| vmon | vmon_threshold_order | ≥ 0 mV | 114.1 | 113.9 | 115.4 | 125.8 |
| vmon | vmon_step | ≤ 0.1 mV | 0.000255 | 0.000534 | 0.000425 | 0.000316 |
| dline | band_overlap | ≥ 20 % | 54.11 | 44.04 | 54.4 | 42.84 |
| dline | reach_low | ≤ 3 GHz | 0.9106 | 1.614 | 1.064 | 1.686 |
| dline | reach_high | ≥ 5 GHz | 6.308 | 7.585 | 5.599 | 10.1 |
| dline | trim_step | ≤ 0.25 % | 0.0032 | 0.00544 | 0.0051 | 0.00363 |

CPU minutes of each run and the commit it ran at, with the exit code of `signoff sim` when it is not 0:

| Bench | ss_cold | ff_hot_low | ss_fast_passives | ff_slow_passives |
|---|---|---|---|---|
| pump | 1.58, a6e37f6 | 0.39, a6e37f6 | 0.41, a6e37f6 | 1.28, a6e37f6 |
| pump_settle | 4.72, a6e37f6 | 5.51, a6e37f6 | 5.19, a6e37f6 | 5.02, a6e37f6 |
| pump_overlap | 0.90, a6e37f6 | 1.08, a6e37f6 | 0.97, a6e37f6 | 1.14, a6e37f6 |
| refbuf | 0.23, e2158ad | 0.23, e2158ad | 0.22, e2158ad | 0.22, e2158ad |
| pfd | 1.86, a6e37f6 | 1.84, a6e37f6 | 1.54, a6e37f6 | 1.80, a6e37f6 |
| pfd_late | 1.96, d07347b | 1.87, a6e37f6 | 1.93, a6e37f6 | 4.15, d07347b |
| outbuf | 0.04, e2158ad | 0.05, e2158ad | 0.04, e2158ad | 0.04, e2158ad |
| counter | 5.67, a6e37f6 | 6.13, a6e37f6 | 6.16, a6e37f6 | 6.61, a6e37f6 |
| vmon | 0.68, a6e37f6 | 0.73, a6e37f6 | 0.84, a6e37f6 | 0.67, a6e37f6 |
| dline | 6.50, d07347b | 6.56, a6e37f6 | 3.47, a6e37f6 | 7.77, d07347b |
| bandwidth | not run | not run | not run | not run |
| Sum | 24.1 | 24.4 | 20.8 | 28.7 |
<!-- end of crossings table -->

## Failures

The table comes from three trees. Every bench ran at commit a6e37f6, the tree with the rebuilt trim; capture was run again at eab53c3 for its new steps, and dline and pfd_late at ss_cold and ff_slow_passives were run again at d07347b, after they were mended and their stall test moved into the runner. Four cases fail at a crossing, and two more were mended.

- **Pump at ss_fast_passives.** Mismatch is 4.80 % against 2 % and the overlap offset at 0.39 V is -1.68 ps against 1 ps. I_CP rises to 68 µA while the drop across the drain reference stays near its ss value, so the up stack runs out of headroom at high vctrl and its current follows the dump follower's offset. A larger up stack (1.51 % here) with wider follower loads (0.76 and -0.83 ps here) improves mismatch at every corner, but it makes the operating point of the pfd_late bench fail at ff and it takes overlap margin at tt and ff. The note on the pump at fast passives in the failures folder gives the sizings and their figures. Not mended; listed under `crossings` in `signoff/pending`.
- **PFD reset pulse at ss_cold and ss_fast_passives.** The pulse is 32.2 and 31.6 ps against 20 to 30 ps. This has the same cause as the open pfd_reset row at ss (34.4 ps), where a gate delay moves more between the corners than the budget allows. Not mended; listed.
- **pfd_late at ss_cold and ff_slow_passives (mended).** ngspice stopped with a time step too small, in the operating point of the late run at ss_cold and on node `xpfd.sel_b` in the settling run at ff_slow_passives. The bench now reruns a stalled settling run at a quarter of its step (5 ps) and, when the late run's operating point fails, starts that run from the settled node voltages (`uic`) instead; at ff_slow_passives the late run's operating point failed too once the settling run had passed, and takes the same start. Both crossings then give a late ratio of 0.81 and 0.82. The `uic` start at ss_cold leaves -0.88 fC in the first, idle period (0.0003 fC from an operating point), because device-internal nodes start at zero; the late period that the rows read lies 8 ns later.
- **dline at ss_cold (mended).** The slow-band run stopped with a time step too small on `xmux.selb` at its 5 ps step. The bench now reruns a stalled slow-band run at the corner's own step (3 ps), and every row is met there.

The capture run now has a step just inside the window's early end and one outside it, so its share at the window's early edge is measured over a short step. With the nominal wire load the worst share at a crossing is 1.03; with doubled wire loads at the ss corner it is 0.52 (the capture2x bench), which stands in `signoff/pending`.

Note that pump_drift at ff_slow_passives is 0.194 % against 0.2 %. It is met, with little margin.
