# Bias and pump settled in 650 ns

Powered up in the loop, the pump's reference node still moved after 400 ns, and every injection of the first loop run raised vctrl by 0.28 mV although the PFD gave a net down pulse.

**Cause.** One 10 µA master leg drove the whole PMOS mirror gate line, about 20 pF of gate capacitance, so I_CP settled with a time constant of 125 to 250 ns and took about 650 ns to reach 1 %. On the sink side, large OTA tail devices put about 4 pF on a 5 µA diode and delayed the dn current by a further 50 ns.

**Fix.** The master is four unit legs at 40 µA on an slvt cascode shared with the feed branch, the mirror legs have half or quarter the area, and the OTA tails are 500 nm long. I_CP now settles within 1 % in 62 to 75 ns at every corner, and the pump_settle bench holds it to 200 ns. The smaller legs raise the worst 30-seed mismatch from 1.34 to 1.61 % at ss, still under the 2 % row.
