# onefold

onefold is a multiplying DLL that clocks the network-on-chip fabric of a switch ASIC. It takes a 250 MHz reference to 3.0, 4.0 or 5.0 GHz (divide ratio N of 12, 16 or 20) on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and -40 to 125 °C. A ring of five inversions (an injection mux and four current-starved stages) runs at N times the reference, and every N cycles the select counter opens the mux so that a clean reference edge replaces the ring's own edge. A tri-state PFD compares that reference edge with the ring edge arriving at the mux, and a regulated-cascode charge pump with wide-swing mirror bias turns the error into charge on the loop capacitor, whose voltage (vctrl) trims the ring. Because the injection resets the phase every reference cycle, the loop is first order.

```
 ref_in ─[50 Ω]─► refbuf ─┬─ ref_inj ─────────────────────────────────┐
                          ├─ ref_pfd ───────────┐                      ▼
                          └─ ref_clk ─► counter │             ┌──► mux ──► dline (4 starved stages) ──┬──► outbuf ──► clk_fabric (50 fF)
                                          │     ▼             │     ▲ sel      │ tap        coarse, trim  │
                                          │    pfd ◄── ring ──┴─────┼──────────┼─────────────────────────┤
                                          │     │  ▲ sel            │          ▼                         │
                                          └─────┼──┴────────────────┴──── counter (TSPC, ÷4 then ÷3/4/5) ◄┘
                                                │ up, dn                        │ fb
                                                ▼                               ▼
                              bias ──► pump ──► vctrl ── lf (C, preset)       logic (later)
```

## Results

Every figure below is from the schematic (hand-written SPICE on the ASAP7 models in ngspice) and names the bench that made it. No figure here comes from the model or an extracted layout, because neither exists yet.

Every figure in the table comes from one `signoff run signoff/onefold.toml` of the committed tree in a clean clone (`.ci/run`). The loop figures come from the `loop` bench (benches/loop.py): the whole transistor loop at N = 16, launched by restart with a set start error and run for 60 injections. The block figures come from each block's own bench.

| Figure | tt | ss | ff | Limit | Bench |
|---|---|---|---|---|---|
| Phase error at the first injection | 37.1 ps | 37.0 ps | 37.1 ps | 25 to 50 ps | loop |
| Largest error, last 8 injections | 6.6 ps | 6.5 ps | 5.7 ps | at most 10 ps | loop |
| Fabric cycles per reference period | 16 | 16 | 16 | 16 | loop |
| vctrl at the end of the run | 0.325 V | 0.330 V | 0.336 V | 0.25 to 0.45 V | loop |
| Deterministic jitter of the injected cycle | 0.39 ps | 0.66 ps | 0.55 ps | at most 4 ps | loop |
| Supply power at 4 GHz | 0.49 mW | | | at most 7 mW (tt) | loop |
| Duty cycle at the spine (stretch) | 50.5 % | 51.1 % | 49.8 % | 45 to 55 % | loop |
| Pump mismatch, 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) | pump |
| Adjacent band overlap | 58.1 % | 50.4 % | 58.4 % | at least 20 % | dline |
| Lowest band frequency | 1.62 GHz | 0.99 GHz | 2.70 GHz | at most 3.0 GHz | dline |
| Highest band frequency | 8.20 GHz | 5.74 GHz | 11.6 GHz | at least 5.0 GHz | dline |
| Largest trim step, 3 to 5 GHz | 0.184 % | 0.158 % | 0.228 % | at most 0.25 % | dline |
| sel rise from the ring edge, N = 16, 4 GHz | -0.250 T | -0.202 T | -0.280 T | -0.375 to -0.125 T | counter |
| sel fall from the ring edge, N = 16, 4 GHz | 0.227 T | 0.273 T | 0.199 T | 0.125 to 0.375 T | counter |
| Reference buffer skew | 0.002 ps | 0.002 ps | 0.002 ps | within 0.5 ps | refbuf |
| PFD reset pulse | 25.4 ps | 34.4 ps | 17.8 ps | 20 to 30 ps | pfd |
| Late reference charge, share of a window | 0.74 | 0.85 | 0.67 | at most 1 | pfd_late |
| Pump overlap offset at 0.275 V | 0.17 ps | 0.65 ps | 0.15 ps | within 1 ps | pump_overlap |
| Pump settling after power-down | 68 ns | 74 ns | 62 ns | at most 200 ns | pump_settle |
| Pump leakage into vctrl | 0.05 nA | 0.35 nA | 0.07 nA | at most 5 nA | pump |
| Output edge at 50 fF | 11.9 ps | 18.2 ps | 8.1 ps | at most 20 ps | outbuf |

The PFD reset pulse misses its 20 to 30 ps budget at ss and ff, because a gate delay moves by 1.9 to 1 between those corners and the budget allows 1.5 to 1. At every corner the loop settles with the ring 5.7 to 6.6 ps early at the PFD pins while every fabric-clock period stays within 0.66 ps of 250 ps, and the PFD's gated nodes settle 2.0 to 2.9 ps apart against a 1 ps budget. The ring node's rising edge is slow (42 ps), and the note `doc/failures/ring-edge-rate.md` explains the difference.

![Lock from restart at tt](doc/plots/lock_tt.png)

![Coarse bands at tt](doc/plots/tuning_tt.png)

The plots are made by `doc/plots.py` from the dline and loop runs at tt.

### Bench run time

Each bench was run once at tt with `signoff sim signoff/onefold.toml BENCH --corner tt`, one core each, eight benches side by side on an 8-core machine.

| Bench | CPU at tt |
|---|---|
| loop | about 35 min |
| dline | 7.8 min |
| counter | 5.0 min |
| pump | 2.9 min |
| pump_settle | 2.2 min |
| refbuf | 1.9 min |
| pfd | 1.9 min |
| pump_overlap | 1.1 min |
| pfd_late | 1.0 min |
| outbuf | 2 s |

That is about 60 CPU minutes a corner and 180 for the three corners. The whole `signoff run` is bounded by the loop bench, about 40 minutes on 8 cores, against a 30-minute aim.

The rows not yet met or built are listed in `signoff/pending`, which CI prints. The design review and the cases that cover it are in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures/`.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models in `models/osdi` and `models/ngspice`).
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, matplotlib, spicelib, pytest). The specification also names numba and cocotb, which come with the loop model and the logic.

## Use

On a fresh machine, two commands do all the set-up:

- `make loop` installs the Python packages and runs the main job, the whole transistor loop at the typical corner, printing its figures (about 30 minutes).
- `make test` installs the same packages and runs the measurement tests.

Other targets: `make sim BENCH=pump CORNER=ss` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make plots` redraws `doc/plots/` from the runs left under `build/`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `onefold_core.sp`, which wires them |
| `benches/` | ngspice decks and the scripts of the command benches, with `measure.py` for raw files; `behavioural/` holds the development loop of B-sources and XSPICE |
| `tests/` | pytest cases, with the decks they run in `tests/cases/` |
| `signoff/` | `onefold.toml`, the copy of the locked limits, and `pending` |
| `doc/` | datasheet, design review, failure notes and plots |
