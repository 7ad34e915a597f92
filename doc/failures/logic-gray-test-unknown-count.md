# Gray sampler test passed on unknown counts

The feedback-count testbench passed on a copy of the counter that sampled the Gray word on the rising edge, where a jittered feedback edge must give wrong gates.

**Cause.** The testbench initialised its reset to 1 in the declaration, which gives no rising edge, so the asynchronously reset flops were never reset and every count was unknown. A comparison with `!=` against an unknown count is never true, so no gate was counted wrong.

**Fix.** The testbenches raise reset with an edge after time zero and compare counts with `!==`. A pytest case now runs the test on the rising-edge copy and requires it to fail.
