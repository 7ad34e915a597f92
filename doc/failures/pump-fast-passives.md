# Pump mismatch 4.80 % at ss process with low passives

At the ss_fast_passives crossing (ss, 0.665 V, 125 °C, rscale = cscale = 0.8) the pump bench gives 4.80 % worst mismatch over 30 seeds, and 3.27 % with no mismatch at vctrl = 0.45 V. The pump_overlap bench gives -1.68 ps at 0.39 V. Both are schematic runs.

**Cause.** I_CP is 68 µA there, because the constant-gm bias sets it by temperature over R. The drain reference drop is a bias current times a resistor of the same kind, so it stays near its ss value while the current rises by half. The up cascode and switch then have too little headroom above 0.39 V, and the up current falls off by 3 % at 0.45 V.

**Fix.** None kept. Larger up devices restore the mismatch, but every sizing we tried moves the overlap offset at the ss corner towards or past its 1 ps limit. Pump and pump_overlap benches, schematic:

| Up cascode / up switch fins | Mismatch, ss_fast_passives | Overlap 0.275 / 0.39 V, ss_fast_passives | Overlap 0.275 / 0.39 V, ss |
|---|---|---|---|
| 120 / 48 (today) | 4.80 % | 0.64 / -1.68 ps | 0.65 / -0.65 ps |
| 120 / 96 | 3.08 % | | |
| 240 / 48 | 2.89 % | 0.99 / -1.34 ps | |
| 240 / 64 | 2.09 % | | |
| 240 / 96 | 1.51 % | 0.53 / -1.83 ps | 0.51 / -0.92 ps |
| 240 / 96, dn switch 96 | 1.51 % | 1.05 / -1.18 ps | 0.48 / -0.85 ps |
| 360 / 64 | 1.50 % | 1.12 / -1.14 ps | 1.09 / -0.31 ps |
| 480 / 48 | 1.86 % | 1.28 / -1.13 ps | 1.27 / -0.26 ps |

With 240 / 96 the tt and ff offsets stay within 0.35 ps. Lowering both drain reference resistors from 14 kΩ to 12 kΩ gives 4.51 % alone and 1.35 % with 240 / 96. A larger cascode lifts the offset at 0.275 V while it helps at 0.39 V, and a wider switch adds load on the kit drivers, so a mend needs the drivers and the stack sized together.
