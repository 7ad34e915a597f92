# Loop bench over its run-time budget

The whole-loop bench took about 35 CPU minutes a corner in its transistor loop alone (60 injections at 1.25 ps), against 16 minutes for everything the bench does. Its band choice added three to five ring transients of about 1.5 minutes each, and its power-up pre-run another 5.6 minutes at tt.

**Cause.** The cost of a full-core run follows its number of time points, because device evaluation takes over 90 % of it. The earlier sign-off run gives 11 ms a point, and we measured 25 to 30 ms with every core busy. The 1.25 ps step that jitter needs was held for the whole run, and the pre-run held a 10 ps step for 200 ns with nothing switching. Shortening the run is not a fix, because at ss the loop corrects only part of the error an injection near lock and the injected cycle must settle well below a picosecond.

**Fix.** The loop is split into two transistor runs:

- a settling run at 2.5 ps (100 points a ring cycle) for a fixed count of injections at each corner (24 at tt, 40 at ss), which gives the lock figures and the injection sequence
- ten reference periods at 1.25 ps, started from every node voltage at the end of the settling run (.ic without uic), which give dj_ps, duty_pct and power_mw

At ff any step of 1.67 ps or more stops at the first reference edge with a timestep too small in the reference buffer (with trap or Gear, and with a larger iteration limit), so the ff settling run keeps 1.25 ps for 16 injections. The coarse code is preset for each corner and checked by one tuning run. The pre-run takes 10 ps steps only during the supply ramp and 200 ps after it, with Gear integration to avoid trapezoidal ringing on stiff nodes. It leaves every node within 3 mV of the old state and takes under a minute.

| Run | Time points at ss | Before |
|---|---|---|
| band choice | 4 400 | 13 000 to 22 000 |
| pre-run | 1 300 | 20 000 |
| probe | none | 4 400 |
| loop | 66 000 + 32 000 | 193 000 |

That is 104 000 points at ss against about 230 000, 78 000 at tt and 92 000 at ff. At 11 ms a point the transistor runs take about 19 minutes at ss, 14 at tt and 17 at ff, so ss still misses the budget before the model's own block runs are counted.

The settling counts were later cut to the injections each corner needs to come within 0.1 ps of its final error (20 at tt, 32 at ss, 12 at ff), because the ten-cycle run now starts settled (see the handover note) and gives the lock figures. A second tuning ramp at the 2.5 ps step (2 200 points) is added at tt and ss for the handover.

| Corner | Time points now | Before |
|---|---|---|
| tt | 73 500 | 78 000 |
| ss | 92 700 | 104 000 |
| ff | 79 300 | 92 000 |
