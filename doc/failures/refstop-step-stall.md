# Reference stop run stalls at a 5 ps step

The reference-stop run of the whole core with the logic in co-simulation stopped with "timestep too small, cause unrecorded" at a 5 ps largest step. At tt it stopped 45 ps after the logic left reset, when restart and inj_en rise and the mux takes the reference from the running ring, and at ff 170 ps after the first reference edge, while that edge passed through the ring held by restart. Gear, a 10 % supply start and the bridges' own tolerance (xtrtol) made no difference, and a 2.5 ps step ran through at both corners.

**Cause.** Not found. No node is named, so the step is cut by truncation error rather than by a Newton failure, which the loop bench also meets at ff on its first reference edge.

**Fix.** The run takes 2.5 ps at every corner, and reruns at 1.25 ps if it stalls. At 100 points a ring cycle it costs 2.7 to 4.0 CPU minutes a corner here, depending on the load on the machine, against the 2 minutes aimed at.

Since the pump is enabled only from the launch edge, the run at ff also stalls at 2.5 ps at 13.18 ns, 2 ns after the reference stops, with the window held open on the stopped reference. It reruns at 1.25 ps and meets its rows, at 10.4 CPU minutes against about 3 (clean-clone run of 0eefdc7).

At ff a ramp from zero also left the first steps singular (the reference buffer's MOS capacitors, with every terminal at zero) and stalled just after the reset release even at 2.5 ps, so the supply now ramps from a tenth of vdd.
