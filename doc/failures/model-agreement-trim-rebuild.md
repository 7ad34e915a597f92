# Model agreement missed at tt after the trim rebuild

## Symptom

In the whole run of the README the `loop` bench at tt gives `model_error_pct` = 20.57 % against 20 %, where the tree before the trim rebuild gave 12.9 %. ss gives 3.1 %. The settled errors agree within 0.2 ps.

| Injection | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Transistors, ps | 35.74 | 9.26 | 19.33 | 11.35 | 9.11 | 5.90 | 3.29 |
| Model, ps | 38.71 | 13.85 | 23.10 | 12.29 | 13.04 | 8.61 | 5.84 |

## Cause

The rebuilt stage has a weak foot, and a ring that is late by about T/8 at an injection is pulled well past the reference (share 1.4 to 1.5 over the late step of the capture run). The loop's first injection, with the ring 36 ps (0.146 T) late, lies beyond the last measured point of the capture curve (0.132 T), so the model extrapolates the steepest segment. The overshoot then rings for two or three injections, and the normalised comparison, which starts at the first regular injection, takes its scale from an error that the extrapolation sets. The largest gap (21 %) is at injection 3.

## Fix

Not made yet. The capture run needs points beyond the start error of the loop run (or the loop run a start error inside the measured curve, still at least 25 ps), and the model's gap has to be checked again on the transistor run. The row stays failing in CI until then.

## The ff comparison did not run

In the same whole run the `loop` bench at ff settled on transistors (6.37 ps, dj 1.68 ps), but the pump run that the model comparison makes at the loop's vctrl stopped with "Transient op failed, timestep too small", so the bench exited before it printed the model figures and every loop row at ff counts as unmeasured. The `model` bench's own pump run at ff passed. Not fixed yet: the pump deck needs the same fallback steps that the capture and charge runs take after a stall.
