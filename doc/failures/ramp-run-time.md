# Temperature ramp over its run-time budget on Icarus

The ramp locks at -40 °C and then runs 20 ms to 125 °C and 20 ms back, ten million reference periods, with the logic seeing every reference edge. On Icarus the logic and the harness took about 90 µs a period on this machine (54 µs for the logic alone, of which 32 µs came with each fb pulse), so the two ramps would have needed about 15 CPU minutes against 5 minutes for the whole bench.

**Cause.** The event cost of Icarus on the logic itself. The model's fast path already wakes Python only on the logic's events (a few hundred in a ramp), so nothing on the Python side could recover the time.

**Fix.** The ramp bench builds the same RTL and harness with Verilator (`--timing`), which takes about 9 µs a period. The logic and model benches stay on Icarus. A 20 000-period ramp on a test parameter set gave the same lock time and the same trim moves, period for period, on both simulators and on both the event-driven and the period-by-period paths. The full ramp then took 136 to 200 s at the three corners on a loaded machine, without the block characterisation.
