# onefold

onefold is a multiplying DLL that clocks the network-on-chip fabric of a switch ASIC. It takes a 250 MHz reference to 3.0, 4.0 or 5.0 GHz (divide ratio N of 12, 16 or 20) on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and -40 to 125 °C. A ring of five inversions (an injection mux and four current-starved stages) runs at N times the reference, and every N cycles the select counter opens the mux so that a clean reference edge replaces the ring's own edge. A tri-state PFD compares that reference edge with the ring edge arriving at the mux, and a regulated-cascode charge pump with wide-swing mirror bias turns the error into charge on the loop capacitor, whose voltage (vctrl) trims the ring. Because the injection resets the phase every reference cycle, the loop is first order.

The control logic runs on the reference clock. From reset it powers the pump, searches the coarse band with injection off, restarts the ring from a reference edge, acquires and flags lock, and then follows temperature by moving the trim whenever vmon reports that vctrl has left its tracking band.

```
 ref_in ─[50 Ω]─► refbuf ─┬─ ref_inj ─────────────────────────────────┐
                          ├─ ref_pfd ───────────┐                      ▼
                          └─ ref_clk ─┬► counter│             ┌──► mux ──► dline (4 starved stages) ──┬──► outbuf ──► clk_fabric (50 fF)
                                      │    │    ▼             │     ▲ sel      │ tap        coarse, trim  │
                                      │    │   pfd ◄── ring ──┴─────┼──────────┼─────────────────────────┤
                                      │    │    │  ▲ sel            │          ▼                         │
                                      │    └────┼──┴────────────────┴──── counter (TSPC, ÷4 then ÷3/4/5) ◄┘
                                      │         │ up, dn   early, outw          │ fb
                                      │         ▼               │               │
                                      │ bias ──► pump ──► vctrl ┼─► vmon ─ vhi, vlo
                                      │                   lf    │               │
                                      ▼                         ▼               ▼
                                    logic (sequencer, band search, lock detector, drift tracking, registers)
                                      │
                                      └─► pd, preset, en, inj_en, restart, nsel, icp, coarse, trim, trim_fast, lock, lol
```

## Logic

The logic (`rtl/`, SystemVerilog, top `onefold_logic`) runs on ref_clk. Reset is asserted asynchronously and released synchronously. An invalid nsel (3) holds the DLL in reset and sets an error bit.

| State | Core controls | Leaves when |
|---|---|---|
| RESET | pd, preset | enabled with a valid nsel |
| BIAS | preset, pump powered | 64 cycles have passed |
| SEARCH | preset, injection off | the search ends (successive approximation on coarse, fb counted over 32-cycle gates), or CAL_FAIL at an end code |
| ACQUIRE | restart, then inj_en and en | outw has stayed low for LOCKCNT cycles and a gate counted exactly 32 fb edges, or CAL_FAIL after 512 cycles |
| LOCKED | inj_en, en, lock | outw high for 4 cycles or a gate off count: back to SEARCH (or HOLD without relock), with LOL set |

ref_lost clears lock, inj_en and the pump enable with no clock edge and sets LOL, and only its release is synchronised. fb is counted on its own edge and the count is sampled on ref_clk's falling edge, so a locked loop whose fb edge sits on the sampling edge never drops lock. In LOCKED, drift tracking moves the trim one unit after vhi or vlo has held for 8 cycles, and then waits 4096 cycles while the unit's gate slews. The trim is 32 equal units driven as thermometer lines, so every move turns exactly one unit on or off. trim_fast bypasses the slew cells everywhere except in drift tracking, so reset, band search and acquisition see each trim setting at once.

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read/write | enable (bit 0, reset 1), track_en (1, reset 1), relock_en (2, reset 1), band_override (3, reset 0), trim_refused (7, read only, set by a TRIM write above 32 and cleared by a CTRL write) |
| 1 | STATUS | read only | lock (0), state (3:1), cal_fail (4), track_limit (5), bad_nsel (6), ref_lost (7) |
| 2 | LOL | read, write 1 to clear | lol (0), sticky |
| 3 | COARSE | read, write with band_override | coarse code (5:0) |
| 4 | TRIM | read, write with band_override | trim code, 0 to 32 (mid 16); a larger write is refused |
| 5 | ICP | read/write | pump current code (1:0), reset 2 |
| 6 | LOCKCNT | read/write | cycles of outw low needed for lock, reset 32 |

## Loop model

The model (`model/`, Python with numba) follows the loop one reference period at a time: the ring period T(coarse, trim, vctrl, temperature) from band curves, the sel window and the mux's capture, the PFD and pump as measured charge against input error, leakage, the loop capacitor, vmon's thresholds and the counter's fb. Every parameter comes from block runs that the bench itself makes at the corner, and each is printed with its run. cocotb drives the RTL (on Icarus, and on Verilator for the 20 ms ramp) and steps the model between the logic's events, so lock time, every-N lock and the ramp include the real logic. `doc/model.md` gives its equations.

## Results

Every figure below comes from one `signoff run signoff/onefold.toml` of commit 84de957 in a clean clone (`.ci/run`, SIGNOFF OPEN, 456 tests passed). The column "From" says whether the figure comes from the schematic (hand-written SPICE on the ASAP7 models in ngspice) or from the model, and which bench made it. No figure comes from an extracted layout.

The loop figures come from the `loop` bench (benches/loop.py), the whole transistor loop at N = 16, in two runs. The settling run (`loop_settle`, 2.5 ps step, 1.25 ps at ff) is launched by restart with a set start error and runs 20, 32 and 12 injections at tt, ss and ff. The ten-cycle run (`loop_ten`, 1.25 ps step) continues from its node voltages for ten reference periods and gives the lock, jitter, duty and power figures. The same bench runs the model from the same codes and start error, with parameters from its own block runs at the corner.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Phase error at the first injection | 35.0 ps | 33.7 ps | 35.2 ps | 25 to 50 ps | schematic, loop_settle |
| Largest error, last 8 injections | 6.87 ps | 6.38 ps | 5.53 ps | at most 10 ps | schematic, loop_ten |
| Fabric cycles per reference period | 16 | 16 | 16 | 16 | schematic, both runs |
| vctrl in lock | 0.330 V | 0.338 V | 0.321 V | 0.25 to 0.45 V | schematic, loop_ten |
| Deterministic jitter of the injected cycle | 0.81 ps | 0.65 ps | 0.49 ps | at most 4 ps | schematic, loop_ten |
| Supply power at 4 GHz | 0.51 mW | 0.44 mW | 0.62 mW | at most 7 mW (tt) | schematic, loop_ten |
| Duty cycle at the spine (stretch) | 50.4 % | 51.1 % | 49.8 % | 45 to 55 % | schematic, loop_ten |
| Model against transistors, normalised step response, 20 injections | 12.9 % | 9.5 % | 15.2 % | at most 20 % | loop bench, model and schematic |
| Settled error, transistors and model | -6.73 / -6.63 ps | -6.33 / -6.49 ps | -5.53 / -5.92 ps | | loop bench, model and schematic |
| Divide ratios locked from reset, band search included | 3 of 3 | 3 of 3 | 3 of 3 | 3 | model with the RTL, model bench |
| Reset to lock flag, worst of N = 12, 16, 20 | 1.57 µs | 1.57 µs | 1.57 µs | at most 4 µs | model with the RTL, model bench |
| Lock drops over the 20 ms ramp, -40 to 125 °C and back | 1 | 0 | 1 | 0 | model with the RTL, ramp bench |
| Ring drift at fixed codes over the ramp | 17.0 % | 13.4 % | 19.1 % | within each half of the tracking range | model, ramp bench |
| Each half of the tracking range, up and down | 9.6 / 10.3 % | 8.8 / 9.2 % | 10.4 / 11.5 % | | model, ramp bench |
| Injected-cycle error across a trim move | 12.6 ps | 10.2 ps | 13.4 ps | at most 4 ps | model, ramp bench |
| Logic bench cases failed, of 12 | 0 | | | 0 | RTL with the model, logic bench (tt parameters) |
| Outputs unknown after reset | 0 | | | 0 | RTL, logic bench |
| Share of a reference move reaching the injected edge, ±T/8 | 1.023 | 1.018 | 1.029 | at least 0.98 | schematic, capture |
| vmon thresholds, vhi and vlo | 0.410 / 0.290 V | 0.388 / 0.275 V | 0.432 / 0.305 V | 0.25 to 0.45 V | schematic, vmon |
| vmon's step on vctrl in one reference period | 0.0005 mV | 0.0003 mV | 0.0003 mV | at most 0.1 mV | schematic, vmon |
| Pump mismatch, 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) | schematic, pump |
| Pump leakage into vctrl | 0.05 nA | 0.35 nA | 0.07 nA | at most 5 nA | schematic, pump |
| Adjacent band overlap | 57.9 % | 50.2 % | 57.9 % | at least 20 % | schematic, dline |
| Lowest band frequency | 1.62 GHz | 0.99 GHz | 2.70 GHz | at most 3.0 GHz | schematic, dline |
| Highest band frequency | 8.21 GHz | 5.74 GHz | 11.61 GHz | at least 5.0 GHz | schematic, dline |
| Largest trim step, 3 to 5 GHz | 0.186 % | 0.152 % | 0.227 % | at most 0.25 % | schematic, dline |
| sel rise from the ring edge, N = 16, 4 GHz | -0.263 T | -0.217 T | -0.290 T | -0.375 to -0.125 T | schematic, counter |
| sel fall from the ring edge, N = 16, 4 GHz | 0.249 T | 0.300 T | 0.216 T | 0.125 to 0.375 T | schematic, counter |
| sel low after inj_en drops, reference stopped low | 35.0 ps | 47.4 ps | 27.2 ps | | schematic, counter |
| Reference buffer skew | 0.001 ps | 0.001 ps | 0.002 ps | within 0.5 ps | schematic, refbuf |
| PFD reset pulse | 25.5 ps | 34.4 ps | 17.8 ps | 20 to 30 ps | schematic, pfd |
| Late reference charge, share of a window | 0.74 | 0.85 | 0.67 | at most 1 | schematic, pfd_late |
| Pump overlap offset at 0.275 V | 0.16 ps | 0.65 ps | 0.13 ps | within 1 ps | schematic, pump_overlap |
| Pump settling after power-down | 68 ns | 74 ns | 62 ns | at most 200 ns | schematic, pump_settle |
| Output edge at 50 fF | 11.9 ps | 18.2 ps | 8.1 ps | at most 20 ps | schematic, outbuf |

The PFD reset pulse misses its 20 to 30 ps budget at ss and ff, because a gate delay moves by 1.9 to 1 between those corners and the budget allows 1.5 to 1. At every corner the loop settles with the ring 5.5 to 6.7 ps early at the PFD pins while the injected cycle stays within 0.81 ps, and the PFD's gated nodes settle 1.7 to 3.2 ps apart against a 1 ps budget (`doc/failures/ring-edge-rate.md`). The ramp loses lock once at tt and ff because the trim spans less than the ring's drift, and a trim move still reaches the ring at once. Both wait for the trim rebuild.

![Lock from restart at tt, transistors and model](doc/plots/lock_tt.png)

![Coarse bands at tt](doc/plots/tuning_tt.png)

`doc/plots.py --whole` draws the plots from the dline and loop runs of a whole sign-off run at tt.

### Bench run time

CPU minutes of each bench at each corner in the same whole run, on an 8-core machine with eight benches side by side. The command benches print their own CPU time (the script and every ngspice and Icarus run it waited for), and for the four deck benches the figure is the run's wall time, which equals its CPU time on one core.

| Bench | tt | ss | ff | Longest runs |
|---|---|---|---|---|
| loop | 32.2 | 37.6 | 34.2 | settling run 12 to 18 min, ten-cycle run 7 to 9, block runs for the model 2.5 to 3.5 |
| ramp | 9.3 | 10.8 | 10.9 | block runs at three temperatures, then 2 × 20 ms of model with the RTL |
| model | 5.3 | 5.3 | 6.2 | block runs (capture 2.5, charge 2 to 3), then lock from reset at three N |
| dline | 4.4 | 4.7 | 6.1 | band and trim sweeps of the ring |
| counter | 4.5 | 4.5 | 5.6 | window runs at four frequencies and the stall case |
| pump_settle | 4.4 | 4.4 | 4.5 | 1 µs at 20 ps for the pd release |
| capture | 2.7 | 2.7 | 2.5 |  |
| pfd_late | 1.7 | 1.8 | 1.9 |  |
| pfd | 1.8 | 1.6 | 1.7 |  |
| pump | 0.5 | 0.4 | 1.6 |  |
| pump_overlap | 0.8 | 0.9 | 1.0 |  |
| vmon | 0.7 | 0.6 | 0.7 |  |
| refbuf | 0.3 | 0.4 | 0.5 |  |
| outbuf | 0.05 | 0.05 | 0.03 |  |
| logic | 1.0 |  |  | once, at no corner |
| Sum | 68.6 | 75.8 | 77.3 | 223 in all, with the logic bench |

The whole run took 41 minutes on 8 cores and 223 CPU minutes, against a budget of 150 at this stage and 200 for the finished specification. The same tree without vmon in the core took 194 CPU minutes in an earlier whole run, so a bench's CPU time moves by up to a third with the machine's load. The transistor loop alone takes 84 to 104 CPU minutes, because each of its runs is bounded by its time points (about 20 ms each) and the issue keeps both runs on transistors. That limit is open in `signoff/pending`.

The rows not yet met or built are listed in `signoff/pending`, which CI prints. The design review and the runs that cover it are in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures/`.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models in `models/osdi` and `models/ngspice`).
- Icarus Verilog 13 for the logic bench and the reset test, Verilator 5 for the ramp's logic, and Yosys with `read_slang` for the synthesis check.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, numba, matplotlib, spicelib, cocotb, pytest).

## Use

On a fresh machine, two commands do all the set-up:

- `make loop` installs the Python packages and runs the main job, the whole transistor loop at the typical corner, printing its figures (about 30 minutes).
- `make test` installs the same packages and runs the tests of the measurements, the model and the logic.

Other targets: `make sim BENCH=pump CORNER=ss` runs one bench at one corner, `make signoff` runs the whole sign-off, and `make plots` redraws `doc/plots/` from the runs left under `build/`.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `onefold_core.sp`, which wires them |
| `rtl/` | the control logic, one module a file, and `files.f` |
| `model/` | the loop model, its parameter table and the block characterisation |
| `benches/` | ngspice decks and the scripts of the command benches, with `runner.py` (the one ngspice runner) and `measure.py` for raw files; `behavioural/` holds the development loop of B-sources and XSPICE |
| `tests/` | pytest cases, the logic testbenches in `logic/`, and the decks and parameter sets they read in `cases/` |
| `signoff/` | `onefold.toml`, the copy of the locked limits, and `pending` |
| `doc/` | design review, model, failure notes and plots |
