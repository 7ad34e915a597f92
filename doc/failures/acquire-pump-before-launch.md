# Pump enabled before the ring's launch

With the sequencer's own timing the loop never locked from reset on transistors, at tt, ss or ff. At the SEARCH-to-ACQUIRE edge preset fell and restart and inj_en rose, and at the next edge restart fell and en rose. The counter's latch holds restart until the next reference falling edge, and sel then stays high until tap rises, so the ring was launched only by the reference edge after that, a whole period after en rose.

**Cause.** Through that period the PFD's gates were open with en high. The held ring node follows the inverted reference through the mux, and its rising edge, about 0.1 ns after the reference falls, set DN until the launch edge, about 1.8 ns. vctrl fell by 85, 77 and 107 mV at tt, ss and ff before the first injection. The ring started several per cent slow, every window opened after the reference edge, no injection captured, and the stalls that followed pumped vctrl further down, to 0.02 to 0.05 V within about 75 periods.

None of the benches saw it. The loop bench raises en 1 ns after the launch. The model launched the ring at the first reference edge at which it saw restart low, one period before the counter does, and pumped nothing while the ring was held, so its lock from reset never met the charge. The logic testbench checked en only in the restart cycle.

**Fix.** en now rises with the launch edge, two cycles after restart rises, and the lock detector's watch starts one cycle later to match. The model holds the ring through the counter's hold cycle and, if en is high there, charges the DN pulse from the held ring's rising edge to the launch edge. With the old sequencer the model bench at tt then locked N = 12 and 20 but not N = 16 (527 slips, no lock in 2,500 periods), and the logic bench failed 11 of 13 cases. With the fix the model bench locks all three N at tt, ss and ff with no slip, in 1.574, 1.746 and 1.574 µs (clean-clone run of 0eefdc7). The lock testbench checks that en stays low through the hold cycle and rises with the launch, and the `acquire` bench runs the whole core with the RTL in co-simulation through the sequencer's own entry into ACQUIRE at every corner. With the old sequencer it gave vctrl steps of -86.2, -78.7 and -106.9 mV across the hold at tt, ss and ff and no capture in four injections (signoff sim of b7ed911). With the fix the steps were +0.025, +0.007 and +0.013 mV, enabling the pump on the launch edge put at most 0.054 mV on vctrl, and every injection captured (clean-clone run of 0eefdc7).
