# Wrong search gates at -40 °C in the co-simulation

On the synthetic parameter set the search at -40 °C walked to the fastest bands and the loop never locked, while the same set locked at 25 °C. The logic read 31 fb pulses in gates where the model had placed 34.

**Cause.** A ring that runs fast during the search puts two fb edges into some reference periods. The harness played each pulse from a process forked inside an automatic task, and in Icarus the two processes of one period did not keep their own delays. The harness counted 461 rises while fb was still high, so the second edge of those periods never reached the logic.

**Fix.** Each edge is now a delayed non-blocking assignment on fb, with no storage shared between edges, and the pulse width is at most 0.3 of the shortest fb spacing. The testbench counts a rise placed before the previous fall as an overlap, and every logic case checks that the count is zero.
