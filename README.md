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

RESULTS_TABLE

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
