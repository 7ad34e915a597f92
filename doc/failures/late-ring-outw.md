# Late ring read as inside the window

A transistor run at N = 20 and ss, started from the band search's code with the ring 2 % slow, found no reference edge inside sel for 44 injections. The ring drifted to 746 ps behind, slipped four cycles, regained them and was captured only at injection 45. outw stayed low all the while, and the lock rule would have been met about 13 periods before capture, with the ring 600 ps behind.

**Cause.** The reference was already high each time the PFD's gates opened. The PFD counts such a reference as an edge at the opening, so its UP pulse ran only from the opening to the ring edge, under 28 ps whatever the ring's real lag. The window flip-flop judged outw from that pulse alone and saw a small error. Every 32-period gate still counted 32 fb, because each injection launches one count. The lock detector had nothing that told a captured injection from a drifting one, and it would have held lock through the slips because outw rose for one cycle only.

**Fix.** The PFD gets a reference-hit flag. A NAND arbiter compares the gated reference against arm, a copy of sel_d four inverters later. A reference that was high at the opening reaches the arbiter about two gates after sel_d and wins, so hit stays low. A clear pulse at the start of each window drops hit when no reference reaches the gates at all, and hit holds past the gates closing until the next window. The window flip-flop now samples idle AND hit, so outw rises for both cases. The latches, the pump drive and the early flag are untouched, so the late ring is still pulled in.

The cost is a dead zone after the opening, about as wide as the arbiter's margin. A reference that reaches the gates within that time is flagged as late too.

| Corner (PFD, ideal edges, 4 GHz) | tt | ss | ff |
|---|---|---|---|
| Arbiter margin for a reference high at opening | 9.5 ps | 13.9 ps | 6.7 ps |
| Reference after sel_d still flagged as late, up to about | 11.5 ps | 17 ps | 8 ps |
| sel to the gates opening | 9.7 ps | 13.4 ps | 7.7 ps |

These come from a sweep deck of the PFD bench's case circuit, with the reference moved from 20 ps before sel to 40 ps after it, read at the grefb and arm crossings (schematic, about 1 CPU minute a corner). It was not committed.

In the model, a late or passed injection and a reference that rises before the gates open set outw, whatever the pulse. The late ring's pulse now starts where the gates open, `gate_open_s` after sel, which the charge run measures from sel_d. The charge characterisation reads hit at each window sample, refuses an injection with hit low and outw low, and leaves injections with hit low out of the outw thresholds.

The lock detector also needs a whole gate with outw low throughout. Lock therefore comes 32 to 63 periods after outw falls, at the end of the first clean gate.

## Figures

We ran each bench with `signoff sim signoff/onefold.toml BENCH --corner C` on the final netlist (schematic). The base figures are from the same benches on the tree before the change.

| Figure | tt | ss | ff | Before |
|---|---|---|---|---|
| pfd reset pulse | 25.34 ps | 34.50 ps | 17.80 ps | 25.45, 34.41 and 17.8 ps |
| pfd gate skew | 0.002 ps | 0.003 ps | 0.000 ps | under 0.001 ps at tt and ss |
| pfd late pull (up less dn, reference high before sel) | 50.9 ps | 44.4 ps | 54.5 ps | not measured |
| pfd_late late-charge ratio | 0.733 | 0.844 | 0.751 | 0.74, 0.85 and 0.671 |
| offset worst of 30 seeds | 5.67 ps | 6.76 ps | 4.85 ps | 5.12 ps at tt, 6.69 ps at ss, met at ff |
| offset nominal PFD share | 4.46 ps | | | 3.97 ps |
| model lock time, worst N | 1.57 µs | 1.75 µs | 1.57 µs | the same |
| model `gate_open_s` | 9.9 ps | 13.4 ps | 7.3 ps | not measured |

The PFD bench's in-window cases (10 ps either side and zero) keep outw low, and the ±40 ps, late-reference and missed-reference cases raise it, at every corner. In the model bench's charge run at tt the two references that were high at the opening (44.8 and 59.7 ps late) and the two with the ring 52 and 60 ps early, whose reference came after the window sample, read hit low and outw high, and the late ones still gave +2.03 and +2.08 fC.

The logic bench's new case replays the late start at N = 20 with the tt parameter set, with the ring made 2 % slower than the target at the search's code from the first injection on. Ten injections fell outside the window, the ring drifted by up to 141 ps, and lock rose 54 periods after the last of them.

At ff the pfd_late bench's switching run stalled at its operating point and fell back to its start from the settled node voltages. That run drew 29.0 µA of pump current against 39.8 µA before, with -0.98 fC of idle charge, so its ratio of 0.751 must not be trusted until the operating point converges again. The offset bench's nominal PFD share moved by +0.5 ps at tt with the same spread, which shifts the whole seed set towards its positive tail. Its worst seed is the same one before and after. We tried dummies that give gring the full load of gref's fan-out, and the share came back by only 0.1 ps, so the cause is not found and the dummies are not in the tree.

## Open points

- At N = 20 sel rises only 0.165 T (33 ps) before the ring edge. With the dead zone, a ring late by more than about 12 ps at tt and 3 ps at ss would raise outw there, against a late threshold of 19 and 15 ps at 4 GHz. At ss that leaves about 10 ps between the lock point and the flag. The charge run and the model take sel from the N = 16 capture run, so neither shows this. Moving sel's rise earlier in the counter removes it.
- The arbiter's margin rests on one-fin devices, with about 30 mV of threshold spread each. No seeded run of the hit path was made.
- The offset row now misses at ff as well (4.85 ps against 4 ps). The +0.5 ps move of the nominal PFD share must be found before the flag can be called free.
- The pfd_late run at ff above must be made to converge from its operating point.
- The loop bench and the crossings were not rerun.
