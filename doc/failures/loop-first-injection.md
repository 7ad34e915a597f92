# First injection after restart pulls further than the model

At tt the model comparison gave model_error_pct of 26.2 % against a 20 % row. The whole gap sat at the second injection. The transistor loop, started 35.0 ps late, came to 13.4 ps and then back up to 16.5 ps, while the model went 34.9, 24.4 and 17.2 ps. From the third injection on, the two normalised responses agreed within 2.6 % of the step.

**Cause.** The model took one capture share for every error, the worst share inside ±T/8 (1.02 at tt). The capture run shows that the share depends on the error. For a ring late by 6 to 35 ps the reference edge arrives soon after sel rises, while the mux is still handing over, and the injected edge comes out early. The share there is 1.31 at tt, 1.22 at ss and 1.26 at ff, so a ring 34 ps late is pulled 9.7 ps beyond the reference at tt. The start error of the loop bench (35 ps) lies in that range and the later errors mostly do not, so only the first injection showed it. The injection after restart is an ordinary injection, and nothing in the launch itself differs.

**Fix.** The capture run's moves are kept as a curve, the shift of the next count's start against the ring-node error (`capture_error_t` and `capture_shift_t` in the parameter table), and the model's captured rule follows it. Offline, on the settling and ten-cycle runs of one whole sign-off run and the parameter tables of the model bench from the same run, model_error_pct fell from 38.0 to 13.6 % at tt and from 17.5 to 10.4 % at ss. The figures of record come from the loop bench, in the README.

The bench still prints model_error_pct from the first regular injection (the second after restart) and model_error_restart_pct from the restart injection.
