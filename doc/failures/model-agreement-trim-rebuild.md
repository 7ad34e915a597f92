# Model agreement missed at tt after the trim rebuild

## Symptom

In the clean-clone run of dbc7906 the `loop` bench at tt gave `model_error_pct` = 20.57 % against 20 %, where the tree before the trim rebuild gave 12.9 %. ss gave 3.1 %. The settled errors agreed within 0.2 ps.

| Injection | 0 | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|---|
| Transistors, ps | 35.74 | 9.26 | 19.33 | 11.35 | 9.11 | 5.90 | 3.29 |
| Model, ps | 38.71 | 13.85 | 23.10 | 12.29 | 13.04 | 8.61 | 5.84 |

In the same run the ff comparison did not run: the loop settled on transistors (6.37 ps, dj 1.68 ps), but the pump run that the comparison makes at the loop's vctrl stopped with "Transient op failed, timestep too small", so the bench exited before it printed the model figures.

## Cause

Three things, found by rerunning the comparison offline on the stored transistor runs of that whole run, with only the model's block runs made again.

- **Tuning fit.** The bench gave the model the transistor tuning curve as a quadratic fit. Inside the ramp the fit differs from the curve by up to 0.2 ps a cycle (0.087 ps at the start vctrl and 0.21 ps at the lock vctrl at tt), which is 1.4 to 3.3 ps over a count of 16. The model's ring therefore started 3 ps later than the transistors' (38.7 against 35.7 ps) and drifted 2 to 5 ps further between the first injections. The comparison normalises on the first regular injection, so that drift alone gave most of the gap.
- **Start error.** The rebuilt stage has a weak foot, and a ring that is late by more than about T/8 is pulled well past the reference (share 1.4 to 1.5 over the late step of the capture run). The run started 36 ps (0.146 T) late, beyond the last measured point of the capture curve (0.132 T). A capture run with a step placed to land at 0.15 to 0.16 T measures that region, but then the gap grows (53 % at tt, 23 % at ss and 79 % at ff with the quadratic fit; 29, 22 and 49 % with the quartic fit). The model takes the shift as a static function of the error, read two ring cycles after the injection, and the transistor ring drifts back from the deep overshoot more slowly than that.
- **Pump at ff.** One of the nine operating points of the pump run (dn at icp 1, vctrl 0.362 V) needs more than 500 Newton iterations from the zero start; gmin and source stepping then fail too.

## Fix

- The tuning curve goes to the model as a quartic fit, which leaves about 5 fs rms.
- The loop bench starts the ring 30 ps late (aimed), inside the 25 to 50 ps of the start-error row and inside the measured capture curve. The transistor runs start 29.0, 28.1 and 28.8 ps late at tt, ss and ff.
- The capture run has a sixth step, aimed beyond the window's early end so that it lands near 0.15 T. One run now reaches both ends of the window, so the second, placed run is no longer needed, and the curve covers the start error.
- The pump run allows 2000 Newton iterations an operating point; at ff it then converges with no stepping, to the same currents.

With these, the comparison gave 3.4, 8.5 and 3.6 % at tt, ss and ff (offline, on `signoff sim` loop runs of the tree with the 30 ps start). The figures of the whole run are in the README. The model's limit, that it does not follow a ring late by more than about T/8 at an injection, is stated in the model note.
