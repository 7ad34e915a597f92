# Ten-cycle run re-settles after the handover

At ss the ten-cycle run started from the settling run's last state with its first error 0.39 ps from the settling run's last, but the second injection came 1.6 ps earlier still (-8.37 ps against -6.41 ps). vctrl then fell by 0.6 mV over the ten periods, and the injected cycle shrank from 5.4 to 3.8 ps longer than T_ref/16. dj_ps, taken over the last eight periods, read 4.9 ps, while the settling run's own last eight periods gave 3.7 ps. At tt the same happened on a smaller scale (first error 0.31 ps off, the second 1.2 ps), and dj_ps read 1.75 ps.

**Cause.** The ring runs about 0.1 ps a cycle slower at the settling run's 2.5 ps step than at 1.25 ps, so the loop settles with vctrl about 0.6 mV higher than a 1.25 ps run would. After the handover the ring is fast by that amount and the loop moves to the new balance at its own rate, about a sixth of the error an injection at ss, which takes longer than the ten periods. The state itself is handed over intact. The ff settling run uses 1.25 ps itself, so its handover carries no step change.

**What the injected cycle holds.** In lock the ring edge that the PFD compares arrives about 7.4 ps before ref_pfd at ss, and the ring cycle after the injection is about 4 ps longer than the others. The injected cycle therefore carries the pin offset less the mux's own ring-to-reference path skew (about 3.2 ps at ss). An earlier mux hid part of this because its handover was still partial at the ring edge. Once the loop has settled, dj_ps at ss is expected near 3.5 to 3.8 ps, and it is set by the static error that the ring-edge-rate note describes.

**Fix.** The bench runs the tuning ramp at both steps and hands over vctrl moved so that the fine-step ring has the period the coarse-step ring had at the settled vctrl. Both ramps are fitted with a quadratic, and the correction is the difference of the two fits divided by the fine fit's slope. The other node voltages are handed over unchanged. The correction costs one 2.5 ps tuning run (2 200 points), where a longer fine run would cost about 3 200 points a reference period.

The bench then shows that the ten-cycle run has settled. It prints the injection error and the injected cycle (the ring cycle after the ring edge in each sel window, less T_ref/16) for the last 5 injections, and it fails when either moves by more than 0.2 ps over them. The lock figures (settled_error_ps, static_error_ps, gated_error_ps, vctrl_v) now come from the last 8 injections of the ten-cycle run, and the settling run's own are printed as settled_error_settle_ps and vctrl_settle_v.

**Result.** The ten-cycle runs settle within the 0.2 ps check at every corner.

| Corner | vctrl shift | Handover step | Error trend, last 5 | Injected cycle | dj_ps |
|---|---|---|---|---|---|
| tt | -0.47 mV | 0.12 ps | 0.06 ps | 0.30 ps | 0.81 ps |
| ss | -0.69 mV | 0.10 ps | -0.05 ps | -0.96 ps | 0.65 ps |
| ff | none | -0.04 ps | 0.00 ps | 0.33 ps | 0.50 ps |

The correction falls short by about a quarter at tt (vctrl still fell 0.13 mV over the run), so dj_ps there still holds about 0.2 ps of the handover transient.
