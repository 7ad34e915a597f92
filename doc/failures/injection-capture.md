# Reference edge did not replace the ring edge

For the Nth ring edge the mux drives the ring node from the reference instead of the ring. A reference edge anywhere within ±T/8 of the ring edge must replace that edge completely, so the ring pull-up of the mux has to be off before a reference T/8 early arrives, and sel has to stay high until a reference T/8 late has passed.

## Symptom

The loop run at ss started with the ring 37 ps late and the error grew as a free-running ring's does (37, 57, 71, 80, 85 ps). At tt the first correction was 1 ps against about 9 ps expected.

The capture bench moves the reference across the window, one injection per reference period, and reads the share of each reference step that reaches the ring edge two cycles later. With the old mux and counter at tt (4.08 GHz) the shares were:

| Reference step against the ring edge | Share |
|---|---|
| -35 ps to -27 ps | 0.24 |
| -27 ps to -5 ps | 0.71 |
| -5 ps to +17 ps | 1.05 |
| +17 ps to +35 ps | 1.02 |

## Cause

- sel rose five gates after tap fell, 0.22 T (53 ps) before the ring edge at tt.
- The mux then took about 40 ps (tt) and 55 ps (ss) to turn the ring pull-up off. The break went through two 2-fin delay inverters that also drove 16 fins of enable gates, and a NOR with stacked 4-fin PMOS.
- A reference edge that arrived while the ring pull-up was still on fought it, so the output fell when the ring branch let go rather than when the reference rose. At ss this covered the whole early half of the window.

The late half was never at risk, because sel falls five gates after tap rises and tap follows the injected edge, so sel always falls after the injected edge has passed.

## Fix

Both blocks were changed.

- **Mux.** The reference pull-up is enabled straight from sel and the ring pull-up lets go one gate later (through selb). When sel falls, refon waits for ringon, so the ring pull-down holds the output before the reference pull-down lets go. With an ideal sel the ring branch is off 12 ps (tt) after sel, and a full capture starts 10 ps (tt) and 15 ps (ss) after sel rises.
- **Counter.** The select gate opens on tap_b OR tap_d, which is NOT(tap_c AND ck_en) one gate earlier. sel now rises three gates after tap falls and still falls five gates after tap rises. The last gate is a NAND with a single 16-fin PMOS lifting sel, because sel now carries 28 fins of mux select gates. rst and inj_en reach that NAND through rsel_b = NAND(rst, inj_en), so that neither sits in the stack that opens the window.

The capture bench now gives, at 4 GHz and N = 16:

| Corner | Worst share | Largest share | sel rise | sel fall at zero offset |
|---|---|---|---|---|
| tt | 1.02 | 1.31 | -0.240 T | 0.239 T |
| ss | 1.02 | 1.22 | -0.201 T | 0.304 T |
| ff | 1.03 | 1.26 | -0.269 T | 0.195 T |

We tried six other versions before this one.

| Attempt | Result | Why rejected |
|---|---|---|
| Mux, ring pull-up off only after refoff (interlocked) | ring off 30 ps after sel (tt) | too slow |
| Mux, interlock through a small copy of refon | 34 ps (tt), 46 ps (ss) | too slow, refon is heavily loaded |
| Mux, ring pull-up off two gates after sel with no interlock | 13 ps (tt) | refon shares charge from the idle downref node onto the output while neither pull-up holds it, so the share reached 1.17 next to the knee |
| Mux, ring pull-up enable driven by sel itself | handover 11 ps (ss) | doubles the sel load, which delays both sel edges by about as much as it saves |
| Counter, inj_en and rst stacked in a three-high select gate with an output inverter | sel fall 20 ps later at tt | fall at 5.5 GHz and ss would leave the T/8 window |
| Counter, inj_en in a two-high PMOS stack at the output | sel rise -0.246 T against -0.250 T before (tt, 4 GHz) | the 28 fins of mux select gates ate the two gates saved |

## Remaining shape

At every share within the window the reference now moves the injected edge at least as much as it moves itself. Shares above 1 remain on the early side (about 1.3 between -T/8 and -T/64 at tt). They come from the delay line: an early injected edge follows the ring's own rising edge by less than half a period, the starved stages have not settled, and the next edges come earlier still. The extra shift is kept in every later cycle.

A share s that differs from 1 gives the loop a memory of the last error. The ring arrives at the next injection with (1 - s) of the previous error still in its phase, on top of the correction the pump put on vctrl, so the error sequence is e(k+1) = (1 - s) e(k) - K e(k) for a loop gain K and the response is no longer first order. With s below 1 (the old circuit) the error decays slowly and can grow, as it did at ss. With s slightly above 1 the memory is negative and the residual error alternates in sign before it settles.

N = 20 at 5 GHz and ss is still short. sel rises 0.165 T (33 ps) before the ring edge there, the handover takes about 17 ps, and a reference more than about 16 ps early is only partly captured (worst share 0.31).
