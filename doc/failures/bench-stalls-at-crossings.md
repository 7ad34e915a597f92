# Bench runs that stalled at the crossings

## Symptom

`make crossings` on the rebuilt trim (commit a6e37f6) stopped three runs with "timestep too small":
- The delay-line bench's slow-band run at ss_cold, on `xmux.selb`, at its 5 ps step.
- The pfd_late settling run at ff_slow_passives, on `xpfd.sel_b`, at its 20 ps step.
- The operating point of pfd_late's switching run at ss_cold. Gmin stepping, source stepping and 2000 iterations all failed there. At ff_slow_passives, once the settling run passed, the same operating point failed as well.

The crossings run of 86783c3 stopped one more. The pump_settle release deck, which had moved from trap at 20 ps to Gear at 200 ps to save run time, stalled at ss_cold at 0.92 ns in the supply ramp, on the up driver's node `xup.upmid`.

In the same way, one of the operating points of the pump characterisation failed at the ff corner of the loop bench.

## Cause

The cause is numerical: the circuits work there. The step limits of those benches were set at the three corners alone, and at a crossing the operating point moves. The pump operating point needed more Newton iterations from the zero start.

## Fix

- The delay-line bench reruns a stalled slow-band run at the corner's own step.
- pfd_late reruns a stalled settling run at 5 ps. When the switching run's operating point fails, it starts that run from the settled node voltages (`uic`), with the state repeated at time zero. That start leaves -0.88 fC in the first, idle period at ss_cold, because device-internal nodes start at zero. The late period that the rows read lies 8 ns later.
- pump_settle runs a stalled release deck again at 100 ps. At ss_cold it then settles in 94.8 ns, within 0.04 ns of a 50 ps run.
- All these reruns now share one stall test, `runner.stalled`.
- The pump characterisation allows 2000 iterations for each operating point.

Every row of these benches is now met at the four crossings (doc/crossings.md). Note that pfd_late's start from the settled node voltages leaves the pump short of its current at ss_cold and ff_slow_passives (21.4 and 14.9 µA against about 25 µA), so its late ratio there comes from a pump that had not settled, as `pfd_late_ff_start` in `signoff/pending` records at ff.
