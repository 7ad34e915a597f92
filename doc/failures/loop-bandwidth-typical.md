# Loop bandwidth at N = 16 above the typical row at tt

The bandwidth bench gives 14.49 MHz at N = 16 and tt, against 4 to 12 MHz in loop_bandwidth_typical and about 8 MHz in the specification (signoff sim of the bandwidth bench on e48a5ad, schematic block runs combined in the model). The largest bandwidth meets loop_bandwidth at every corner, at 15.3, 10.9 and 21.5 MHz at tt, ss and ff.

**Cause.** β is 0.303 where about 8 MHz needs 0.18. At the reset pump code (icp 2, 40 µA) the PFD and pump give 0.0568 fC/ps at the zero crossing, the ring's steepest slope inside the vmon band is 215 ps/V at code 13, and C is 0.648 pF. β follows I_CP/C. The constant-gm bias sets I_CP by temperature over R, and C spreads by ±20 % with the corner, so β at N = 16 runs from 0.216 at ss to 0.392 at ff.

**Fix.** None in the tree, because the pump and its reset code are left as they are. These are estimates from β scaled by the pump current, with nothing rerun:

- Reset code 1 (30 µA) would give β = 0.227 and 10.3 MHz at tt, 7.1 MHz at ss and 14.0 MHz at ff.
- Reset code 0 (20 µA) would give β = 0.151 and 6.5 MHz at tt.
- A pump current drawn from a reference that follows C, such as a switched-capacitor bias clocked by the reference with a capacitor of the loop capacitor's kind, would hold I_CP/C over the passives' spread. A current that follows 1/R, as now, does not.

A lower current also slows acquisition and tracking, so the capture, lock and ramp rows would have to be rerun with it.
