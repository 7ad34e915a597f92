# Partial capture at the window's early edge at ss

## Symptom

Once the capture run had a step just inside the window's early end and one just outside it, the worst share in the window at ss fell from 1.02 to 0.988 with the nominal wire load. It still meets the 0.98 row, with little margin. With doubled wire loads on the delay line and mux (the `capture2x` bench, at the band the doubled-wire loop locks on) it is 0.52. Both figures are over the step from a ring 0.125 to 0.148 T late, in the clean-clone run of e97a594. At tt and ff every share is 1.04 or more, with both wire loads. The earlier runs had no point between -0.06 T and -0.14 T, so one long step averaged this region away.

## Cause

In the capture run at ss, sel rises only 0.19 T (about 48 ps) before the ring's own edge, against 0.23 and 0.26 T at tt and ff (capture and capture2x benches, the same with either wire load; the counter bench, with its own loads, gives 0.22, 0.26 and 0.29 T at ss, tt and ff). For a ring late by 0.125 to 0.15 T, the reference arrives 10 to 17 ps after sel rises. The mux is still handing over at that point, so only part of the reference step reaches the injected edge. The doubled wire load lowers the share over that step from 0.99 to 0.52. The same sel placement is behind the open capture_n20 row, where sel rises 0.165 T before the edge at N = 20, 5 GHz.

## Fix

Not made yet. The fix is to place sel earlier at the slow corner, or to make the mux hand over faster, and then check both against the sel window rows at 3 to 5.5 GHz. The doubled-wire row, capture_share_wire2x, stands in `signoff/pending` with its figure.
