# Loop figures that moved since the clean-clone run of 1e45eee

The README and the datasheet gave the loop bench's figures from the clean-clone run of 1e45eee until the clean-clone run of b70a26e replaced them. Every row is still met, but the figures moved (tt / ss / ff, loop bench, schematic):

| Figure | 1e45eee | 4dbeacf | b70a26e |
|---|---|---|---|
| Deterministic jitter of the injected cycle | 0.85 / 1.03 / 1.83 ps | 1.44 / 1.26 / 2.58 ps | 1.64 / 1.33 / 2.55 ps |
| Largest error, last 8 injections | 6.52 / 5.80 / 6.30 ps | up to 0.7 ps more | 7.13 / 5.37 / 6.99 ps |
| vctrl in lock | 0.365 / 0.364 / 0.363 V | | 0.379 / 0.388 / 0.373 V |
| PFD gated nodes apart in lock | 2.84 / 1.34 / 3.64 ps (e97a594) | | 3.31 / 0.66 / 3.84 ps |

**Cause, where it is known.** vctrl in lock follows the ring. In b70a26e the free ring's own lock voltage on the loop bench's tuning ramp, at the same code, is 0.3785, 0.3875 and 0.3720 V. That is within 1 mV of the locked vctrl, so the ring is slower at a fixed code and vctrl, and the loop is not the cause. Two changes since 1e45eee load the ring: the counter's window-opening inverter on tap (ac003c3) and the PFD's reference-hit flag on the gated ring node (df0b0ca). The band table leaves the same loads out, which is why band_fit misses (see `signoff/pending`).

The loop capacitor went to 0.85 pF in c5f669d. That changes the loop's β and the settling counts (21, 21 and 16 injections), not the lock point.

**Cause not yet found.** The rise in deterministic jitter and settled error came mostly between 1e45eee and 4dbeacf, when those same two loads were added. No run yet separates them. Since 4dbeacf the only circuit change is the capacitor, together with the bench's settling counts, and the deterministic jitter has moved by at most 0.2 ps (1.44 to 1.64 ps at tt).

**Fix.** None yet. The design review's row on it (36) plans the loop bench's dj and injected-cycle figures at every corner with the matched PFD, which takes the hit flag's load off the ring node. pfd_gated_skew_loop and band_fit stay open in `signoff/pending`.
