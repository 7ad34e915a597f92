# First injection after restart pulls further than the model

At tt the model comparison gave model_error_pct of 26.2 % against a 20 % row. The whole gap sits at the second injection. The transistor loop, started 35.0 ps late, came to 13.4 ps and then back up to 16.4 ps, while the model went 34.9, 24.4 and 17.2 ps. From the third injection on, the two normalised responses agree within 2.6 % of the step, and the settled errors are -7.03 ps (transistor) and -6.50 ps (model).

**Cause.** The injected cycle (the ring cycle that ends at an injection) is short by the error plus 7 to 8 ps at the second and later injections, the 7 ps being about the PFD's pin offset. At the first injection after the launch it is 50 ps short for a 35 ps error, so that injection moves the ring about 7 ps further than the later ones. The model takes one capture share for every injection, measured away from a restart, so it cannot show this.

**Comparison.** The model_agreement row compares the responses of the two loops to a phase step. In regular operation the loop sees a phase step as the error at an injection that follows another injection, and the restart injection is not one of those. The bench therefore prints model_error_pct over the 20 injections from the first regular injection (the second after the restart), each run normalised on its own error there. It also prints model_error_restart_pct over the 20 injections from the restart injection, normalised on the start error, so that the restart gap stays visible. Both settled errors stay printed.

The transistor sequence is the settling run followed by the ten-cycle run, because the settling run alone is too short at tt and ff. The settled error of each run is the mean of its last 8 injections.

**Open.** The counter and mux runs should still look at the first window after restart (sel timing and the mux state after the launch). If the extra pull is real, the model needs its own rule for that injection.

**Result.** The regular comparison is worse at tt and ff, because the restart pull is partly undone over the next period. At tt the transistor error goes 35.0, 13.4 and then back up to 16.5 ps, while the model goes 34.8, 24.3 and 17.1 ps.

| Corner | model_error_pct | model_error_restart_pct |
|---|---|---|
| tt | 38.6 % | 26.4 % |
| ss | 19.1 % | 19.8 % |
| ff | 38.4 % | 24.6 % |

From the third injection on, the tt gap is 3.3 %.
