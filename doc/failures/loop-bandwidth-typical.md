# Loop bandwidth at N = 16 above the typical row at tt

The bandwidth bench gave 14.49 MHz at N = 16 and tt, against 4 to 12 MHz in loop_bandwidth_typical and about 8 MHz in the specification (signoff sim of the bandwidth bench on e48a5ad, schematic block runs combined in the model). The largest bandwidth met loop_bandwidth at every corner, at 15.3, 10.9 and 21.5 MHz at tt, ss and ff.

**Cause.** β was 0.303 where about 8 MHz needs 0.18. At the reset pump code (icp 2, 40 µA) the PFD and pump give 0.0568 fC/ps at the zero crossing, the ring's steepest slope inside the vmon band is 215 ps/V at code 13, and C was 0.648 pF. β follows I_CP/C. The constant-gm bias sets I_CP by temperature over R, and C spreads by ±20 % with the corner, so β at N = 16 ran from 0.216 at ss to 0.392 at ff.

**Fix.** The loop capacitor goes from 0.64 pF to 0.85 pF, which scales β by 0.75 at every corner and N. The pump and its reset code are unchanged, so the pump rows keep their operating point. The lower β was bounded from both sides:

- The typical row needs β below about 0.255 at tt, a factor of 0.84 or less.
- A slower loop follows a trim move with a larger error. trim_move_error was 2.37 ps at ff with 0.64 pF (ramp bench), so a factor below about 0.6 would pass 4 ps there.
- A lower pump current (reset code 1, 30 µA) gives the same factor, but moves the operating point of the pump's mismatch and overlap rows, which are measured at code 2.

With 0.85 pF the bench gives 10.37 MHz at N = 16 and tt, and 10.9, 7.9 and 14.9 MHz as the largest over N at tt, ss and ff (signoff sim of c5f669d, C as the loop sees it 0.858, 1.030 and 0.686 pF). trim_move_error at ff rose to 3.10 ps (ramp bench, signoff sim of c5f669d).

A pump current drawn from a reference that follows C, such as a switched-capacitor bias clocked by the reference with a capacitor of the loop capacitor's kind, would hold I_CP/C over the passives' spread. It is not built. A current that follows 1/R, as now, widens the spread, and the crossings with fast passives reach 23.0 MHz (see the crossings note).
