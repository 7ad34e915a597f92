# Partial capture at the window's early edge at ss

## Symptom

Once the capture run had a step just inside the window's early end and one just outside it, the worst share in the window at ss fell from 1.02 to 0.988 with the nominal wire load. It still meets the 0.98 row, with little margin. With doubled wire loads on the delay line and mux (the `capture2x` bench, at the band the doubled-wire loop locks on) it is 0.52. Both figures are over the step from a ring 0.125 to 0.148 T late, in the clean-clone run of e97a594. At tt and ff every share is 1.04 or more, with both wire loads. The earlier runs had no point between -0.06 T and -0.14 T, so one long step averaged this region away.

## Cause

In the capture run at ss, sel rises only 0.19 T (about 48 ps) before the ring's own edge, against 0.23 and 0.26 T at tt and ff (capture and capture2x benches, the same with either wire load; the counter bench, with its own loads, gives 0.22, 0.26 and 0.29 T at ss, tt and ff). For a ring late by 0.125 to 0.15 T, the reference arrives 10 to 17 ps after sel rises. The mux is still handing over at that point, so only part of the reference step reaches the injected edge. The doubled wire load lowers the share over that step from 0.99 to 0.52. The same sel placement gave a worst share of 0.31 at N = 20 and 5 GHz, where sel rose 0.165 T before the edge.

sel rises three gates after tap falls. At ss and 4 GHz those three gates took 11.6, 12.5 and 7.1 ps (counter bench, schematic). The first inverter on tap drove the closing chain and both window devices, and the window's pull-down was a stack of three devices, so the first two stages were slow.

## Fix

The sel rise path was shortened, while the sel fall path was left as it was:
- A separate inverter on tap (`tap_open`, 6 P and 2 N fins) now drives only the window's pull-down. It adds 8 fins of gate to the delay line's first stage, which already carries the 32-fin second stage and the coarse banks.
- en and inj_en are merged into `armed` by a NAND and an inverter ahead of the window gate, so the pull-down on `win_b` is two devices high (12 and 20 fins).
- The closing pull-up on `win_b` went from 10 to 12 fins, so that the sel fall at 5.5 GHz does not lose what the larger window pull-down adds to that node.

The three stages now take 6.0, 7.7 and 5.7 ps at ss and 4 GHz. inj_en low still forces sel low with no ring edge, now two gates later, so the release delay grew from 47 to 67 ps at ss against its 100 ps limit.

We did not change the mux. A shorter handover would have moved the ring and reference paths of every bench that contains the mux.

## Figures

Every figure comes from the schematic. The counter figures before the fix are runs of a891da3, the capture figures before it are those of the clean-clone run of e97a594 and of the N = 20 and N = 12 runs recorded with the open rows. The figures after the fix are runs of this change, one bench at one corner each.

| Counter bench | ss before | ss after | tt before | tt after | ff before | ff after |
|---|---|---|---|---|---|---|
| sel rise, 3 GHz | -0.253 T | -0.284 T | -0.287 T | -0.310 T | -0.308 T | -0.325 T |
| sel rise, 4 GHz | -0.217 T | -0.258 T | -0.263 T | -0.293 T | -0.290 T | -0.313 T |
| sel rise, 5 GHz | -0.178 T | -0.230 T | -0.239 T | -0.277 T | -0.273 T | -0.302 T |
| sel rise, 5.5 GHz | -0.156 T | -0.214 T | -0.226 T | -0.268 T | -0.265 T | -0.296 T |
| sel fall, 3 GHz | 0.255 T | 0.254 T | 0.217 T | 0.215 T | 0.192 T | 0.190 T |
| sel fall, 5.5 GHz | 0.366 T | 0.363 T | 0.296 T | 0.294 T | 0.251 T | 0.248 T |
| inj_en release | 47.4 ps | 67.4 ps | 35.0 ps | 49.3 ps | 27.2 ps | 37.7 ps |

At the ff_slow_passives crossing (0.735 V, -40 C, passives 1.2) the counter deck gave a sel rise of -0.323 T and a fall of 0.193 T at 3 GHz after the fix, against -0.307 and 0.195 T in the crossing table before it. The rise window's early end is then 0.052 T away.

At the same crossing the capture bench gave worst shares of 1.044, 1.046 and 1.052 at N = 12, 16 and 20, with sel rising 0.318 T before the ring edge at 3 GHz.

| Worst share in the window | ss before | ss after | tt after | ff after |
|---|---|---|---|---|
| N = 12, 3 GHz | 1.02 | 1.045 | 1.036 | 1.041 |
| N = 16, 4 GHz | 0.988 | 1.038 | 1.042 | 1.042 |
| N = 20, 5 GHz | 0.31 | 1.025 | 1.047 | 1.053 |
| N = 16, doubled wires | 0.52 | 1.040 | 1.042 | 1.041 |
| N = 20, doubled wires | not run | 1.024 | 1.045 | 1.054 |

In the N = 20 run at ss the reference T/8 early now arrives 18.7 ps after sel rises, and the mux output falls 8.4 ps after it, as it does for a reference at the ring edge.

The shares rise above one towards the early end, as the ring is pulled past an early reference. The largest share in the window is now 1.17 to 2.21 with nominal wires (capture bench, all three corners), over the short step between the two earliest injections in the window.

## Bench

The capture bench now runs N = 12, 16 and 20, and the capture2x bench N = 16 and 20. With doubled wires the N = 20 band is found between codes 0 and 15, because at ss the ring runs below 1 GHz at code 31. At ss the doubled-wire ring cannot reach 5 GHz, so that case runs at code 0 and 4.79 GHz.

With sel earlier, an early reference is captured in full, and the ring is pulled further past it than before. At N = 12 and ss the two earliest steps then landed 0.014 T apart, under the T/64 that the bench needs to resolve a share. A first capture run whose steps land closer than T/64 is now placed again, as a run that misses the window's ends already was.
