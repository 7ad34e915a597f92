# Pump mismatch 4.80 % at ss process with low passives

At the ss_fast_passives crossing (ss, 0.665 V, 125 °C, rscale = cscale = 0.8) the pump bench gives 4.80 % worst mismatch over 30 seeds, and 3.27 % with no mismatch at vctrl = 0.45 V. The pump_overlap bench gives -1.68 ps at 0.39 V. Both are schematic runs.

**Cause.** I_CP is 68 µA there, because the constant-gm bias sets it by temperature over R. The drain reference drop is a bias current times a resistor of the same kind, so it stays near its ss value while the current rises by half. The up cascode and switch then have too little headroom above 0.39 V, and the up current falls off by 3 % at 0.45 V. The same crowding makes the up current follow the dump node, which the follower holds 4.6 mV below vctrl at 0.39 V and 14.8 mV below at 0.45 V (2.1 and 8.3 mV at ss). With the follower replaced by an ideal copy of vctrl, the overlap offset at the crossing falls to 0.22 and -0.52 ps.

**Fix.** None kept. Pump and pump_overlap benches, schematic:

| Up cascode / up switch fins, follower loads | Mismatch, ss_fast_passives | Overlap 0.275 / 0.39 V, ss_fast_passives | Overlap 0.275 / 0.39 V, ss |
|---|---|---|---|
| 120 / 48, loads 80 (today) | 4.80 % | 0.64 / -1.68 ps | 0.65 / -0.65 ps |
| 120 / 96, loads 80 | 3.08 % | | |
| 240 / 48, loads 80 | 2.89 % | 0.99 / -1.34 ps | |
| 240 / 64, loads 80 | 2.09 % | | |
| 240 / 96, loads 80 | 1.51 % | 0.53 / -1.83 ps | 0.51 / -0.92 ps |
| 360 / 64, loads 80 | 1.50 % | 1.12 / -1.14 ps | 1.09 / -0.31 ps |
| 480 / 48, loads 80 | 1.86 % | 1.28 / -1.13 ps | 1.27 / -0.26 ps |
| 240 / 96, loads 160 | | 0.76 / -0.83 ps | 0.74 / -0.12 ps |
| 240 / 96, loads 240 | | 0.88 / -0.46 ps | 0.86 / 0.20 ps |
| 240 / 96, lvt loads 80 | | 0.91 / -0.64 ps | 0.92 / 0.20 ps |

Neither a larger dump capacitor (400 fF) nor larger compensation capacitors (200 fF) moved the crossing's overlap by more than 0.05 ps, and longer follower devices (300 nm) moved it by 0.3 ps at most.

The best candidate is 240 / 96 with 160-fin follower loads. At tt, ss and ff it gives mismatch 0.91, 0.97 and 1.41 % (1.10, 1.61 and 1.52 % today), overlap within 0.74 ps, settling 68, 74 and 62 ns and late-reference ratios of 0.74 and 0.85 at tt and ss. It is not kept for two reasons. The late run of the pfd_late bench then fails its operating point at ff (timestep too small), the fragility that the bench's element order already works around. The overlap offsets at tt and ff also grow from 0.16 and 0.13 ps to 0.45 and 0.48 ps.
