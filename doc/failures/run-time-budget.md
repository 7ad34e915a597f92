# Whole sign-off run over its CPU budget

A whole `signoff run` of the committed tree, with the logic, the model, vmon and capture benches added, took 277 CPU minutes (44 minutes on 8 cores) against 150 for that stage. The loop bench took 32 to 38 minutes a corner, the ramp 11 to 13, dline 6.5 to 13.5, pump 5 to 10, model 6 to 8, pump_settle and counter about 5.5 each.

**Cause.** Most benches simulated more than their rows read, and the transistor loop is bounded by its time points. A point of the whole core costs 20 to 27 ms, over 90 % of it device evaluation, and neither a looser reltol, KLU nor the sparse solver changed that. The loop's transistor runs are fixed in length by the rows (20 compared injections after a phase step, ten cycles in lock).

**Fix.** The benches were cut in rounds, each keeping every row figure, and the time of each bench is recorded with the rounds in `doc/run-time.md`. The limit of 200 CPU minutes is still missed (413 in the clean-clone run of 058d3d8), and the row stays open in `signoff/pending`.
