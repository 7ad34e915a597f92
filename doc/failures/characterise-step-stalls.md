# Characterisation runs stalled at coarse steps

The block characterisation first ran the ring and the PFD with the pump at a 5 to 20 ps step limit, so that ngspice could stride through the quiet stretches between edges. Every such run stopped with "timestep too small", at a ring edge, at a PWL breakpoint or in the middle of a quiet stretch, whatever the integration method, gmin, rshunt or tolerances. At ff and -40 °C the charge run also stalled at a 2 ps step on the first reference edge, and its operating point did not converge from .nodeset values.

**Cause.** Each time point of these decks costs 4 ms (ring) to 20 ms (PFD, pump and delay line) in device evaluation, so a long step looks attractive, but the kit's FinFET models do not converge from a long step once the circuit moves. A 2 ps step also stalled when a control breakpoint fell off the 2 ps grid.

**Fix.** The ring and charge runs hold a fixed 2 ps step, with every control breakpoint placed on that grid. The charge runs start from a 200 ns settling run with nothing switching (Gear, 10 ps steps through the supply ramp and 1 ns after it), whose node voltages hold the operating point through .ic. A charge run that stalls with the trapezoidal rule is rerun with Gear, and the run label says which was used. The charge run places its injections 1 ns apart instead of one per 4 ns reference period, and the pump has settled well before the next one. The step lengthens the fastest band by 0.08 % against a 1 ps run.
