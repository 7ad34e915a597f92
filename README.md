# onefold

onefold is a multiplying DLL that clocks the network-on-chip fabric of a switch ASIC. It takes a 250 MHz reference to 3.0, 4.0 or 5.0 GHz (divide ratio N of 12, 16 or 20) on the ASAP7 predictive FinFET kit, at 0.7 V ±5 % and -40 to 125 °C. A ring of five inversions (an injection mux and four current-starved stages) runs at N times the reference, and every N cycles the select counter opens the mux so that a clean reference edge replaces the ring's own edge. A tri-state PFD compares that reference edge with the ring edge arriving at the mux, and a regulated-cascode charge pump turns the error into charge on the loop capacitor, whose voltage (vctrl) trims the ring. Because the injection resets the phase every reference cycle, the loop is first order.

The control logic runs on the reference clock. From reset it powers the pump, searches the coarse band with injection off, restarts the ring from a reference edge, acquires and flags lock, and then follows temperature by moving the trim whenever vctrl leaves its tracking band.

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
                                      ├─► refmon ─┐ ref_lost    │               │
                                      ▼           ▼             ▼               ▼
                                    logic (sequencer, band search, lock detector, drift tracking, registers)
                                      │
                                      └─► pd, preset, en, inj_en, restart, nsel, icp, coarse, trim, trim_fast, lock, lol
```

The [datasheet](doc/datasheet.md) gives the ports, registers, every result with its margin, the logic layout and the planted faults. The [model note](doc/model.md) gives the model's equations, the [run-time note](doc/run-time.md) the cost of each bench, and the [design review](doc/design_review.rst) the cases checked. Design failures are in `doc/failures/`.

## Results

Every figure below comes from one `signoff run signoff/onefold.toml` of commit 0eefdc7 in a clean clone (`.ci/run`, 747 tests passed, SIGNOFF OPEN with only the rows of `signoff/pending` missed, faults 4 of 4 caught). "From" says whether a figure comes from the schematic (SPICE on the ASAP7 models in ngspice) or from the model, and which bench made it. No figure comes from an extracted layout. The datasheet adds the figures that carry no limit.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Phase error at the first injection | 27.3 ps | 26.4 ps | 28.8 ps | 25 to 50 ps | schematic, loop_settle |
| Largest error, last 8 injections | 7.13 ps | 5.37 ps | 6.99 ps | at most 10 ps | schematic, loop_ten |
| Fabric cycles per reference period | 16 | 16 | 16 | 16 | schematic, both runs |
| vctrl in lock | 0.379 V | 0.388 V | 0.373 V | 0.25 to 0.45 V | schematic, loop_ten |
| Deterministic jitter of the injected cycle | 1.64 ps | 1.33 ps | 2.55 ps | at most 4 ps | schematic, loop_ten |
| Injected-cycle error, worst of 30 mismatch seeds and the nominal blocks | 5.67 ps | 6.76 ps | 4.85 ps | at most 4 ps | schematic block runs combined in the model, offset |
| Supply power at 4 GHz | 0.49 mW | 0.44 mW | 0.60 mW | at most 7 mW (tt) | schematic, loop_ten |
| Duty cycle at the spine (stretch) | 50.4 % | 51.3 % | 49.6 % | 45 to 55 % | schematic, loop_ten |
| Model against transistors, normalised step response, 20 injections | 5.7 % | 3.9 % | 4.9 % | at most 20 % | loop bench, model and schematic |
| Loop bandwidth (-3 dB), N = 16 | 10.4 MHz | 7.1 MHz | 14.1 MHz | 4 to 12 MHz (tt) | model on schematic block runs, bandwidth |
| Loop bandwidth (-3 dB), largest over N = 12, 16, 20 | 10.9 MHz | 7.9 MHz | 14.9 MHz | at most 25 MHz | model on schematic block runs, bandwidth |
| β of the transistor loop at N = 16, beside the model's | 0.151 / 0.184 | 0.131 / 0.142 | 0.257 / 0.271 | | schematic and model, loop_settle |
| Random jitter, 100 kHz to 125 MHz (estimate) | 0.81 ps | 1.16 ps | 0.60 ps | at most 5 ps (stretch 1 ps) | model from .noise and impulse sensitivity, model bench |
| Divide ratios locked from reset, band search included | 3 of 3 | 3 of 3 | 3 of 3 | 3 | model with the RTL, model bench |
| Reset to lock flag, worst of N = 12, 16, 20 | 1.57 µs | 1.75 µs | 1.57 µs | at most 4 µs | model with the RTL, model bench |
| vctrl step from the entry into ACQUIRE to the first injection, N = 16 | 0.02 mV | 0.01 mV | 0.01 mV | within ±5 mV | schematic with the RTL, acquire |
| Injections not captured, first four after the launch | 0 | 0 | 0 | 0 | schematic with the RTL, acquire |
| Band table against the whole core's tuning ramp | 0.30 band | 0.27 band | 0.41 band | at most 0.1 band | schematic band run and whole-core ramp, model bench |
| Share of a reference move reaching the injected edge, ±T/8, N = 12 / 16 / 20 | 1.036 / 1.042 / 1.047 | 1.045 / 1.038 / 1.025 | 1.041 / 1.042 / 1.053 | at least 0.98 | schematic capture runs, model bench |
| Lock drops over the 20 ms ramp, -40 to 125 °C and back | 0 | 0 | 0 | 0 | model with the RTL, ramp bench |
| Trim moves made by drift tracking in that ramp | 19 | 17 | 18 | at least 1 | model with the RTL, ramp bench |
| Ring drift at fixed codes over the ramp | 18.0 % | 14.9 % | 20.6 % | within each half of the tracking range | model, ramp bench |
| Smaller half less the drift | 5.1 % | 5.5 % | 4.4 % | at least 0 | model, ramp bench |
| Injected-cycle error across a trim move, worst | 1.99 ps | 1.01 ps | 3.10 ps | at most 4 ps | model with the RTL and the model alone, ramp bench |
| Logic bench cases failed, of 13 | 0 |  |  | 0 | RTL with the model, logic bench (tt parameters) |
| Outputs unknown after reset | 0 |  |  | 0 | RTL, logic bench |
| vmon thresholds, vhi and vlo | 0.410 / 0.290 V | 0.388 / 0.275 V | 0.431 / 0.305 V | 0.25 to 0.45 V | schematic, vmon |
| Pump mismatch, 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) | schematic, pump |
| Adjacent band overlap | 51.9 % | 43.0 % | 49.6 % | at least 20 % | schematic, dline |
| Lowest band frequency | 1.31 GHz | 0.80 GHz | 2.19 GHz | at most 3.0 GHz | schematic, dline |
| Highest band frequency | 7.48 GHz | 5.38 GHz | 10.44 GHz | at least 5.0 GHz | schematic, dline |
| Slewed move, 10 to 90 % of the period change, unit turned off | 482 periods | 799 periods | 289 periods | at least 250 reference periods | schematic, dline (drive run and gate sweep) |
| Largest period change in one reference period during a move | 0.0043 % | 0.0023 % | 0.0081 % | at most 0.25 % | schematic, dline |
| sel rise from the ring edge, N = 16, 4 GHz | -0.293 T | -0.258 T | -0.313 T | -0.375 to -0.125 T | schematic, counter |
| sel fall from the ring edge, N = 16, 4 GHz | 0.247 T | 0.298 T | 0.214 T | 0.125 to 0.375 T | schematic, counter |
| Reference buffer skew | 0.001 ps | 0.001 ps | 0.002 ps | within 0.5 ps | schematic, refbuf |
| PFD reset pulse | 25.3 ps | 34.5 ps | 17.8 ps | 20 to 30 ps | schematic, pfd |
| PFD gated nodes apart in lock | 3.31 ps | 0.66 ps | 3.84 ps | at most 1 ps | schematic, loop_ten |
| Late reference charge, share of a window | 0.73 | 0.84 | 0.75 | at most 1 | schematic, pfd_late |
| Pump overlap offset at 0.275 V | 0.16 ps | 0.65 ps | 0.13 ps | within 1 ps | schematic, pump_overlap |
| Pump settling after power-down | 68 ns | 74 ns | 62 ns | at most 200 ns | schematic, pump_settle |
| Output edge at 50 fF | 11.9 ps | 18.2 ps | 8.1 ps | at most 20 ps | schematic, outbuf |
| ref_lost after the last reference edge, stopped high / low | 9.2 / 9.2 ns | 13.6 / 13.6 ns | 5.8 / 5.8 ns | at most 16 ns | schematic, refmon |

The whole run took 465 CPU minutes and 67.9 minutes on 8 cores, against a budget of 200 CPU minutes. The same tree's benches took as many time points as in the run of b70a26e (293.5 CPU minutes on another machine) but about 1.3 to 1.5 times the CPU time a point; the [run-time note](doc/run-time.md) gives it bench by bench.

Rows not yet met or built stand in `signoff/pending`, which CI prints.

## Use

On a fresh machine two commands do all the set-up:

- `make loop` installs the Python packages and runs the main job, the whole transistor loop at the typical corner, printing its figures (about 30 minutes).
- `make test` installs the same packages and runs the tests of the measurements, the model and the logic.

Other targets:

- `make sim BENCH=pump CORNER=ss` runs one bench at one corner.
- `make signoff` runs the whole sign-off.
- `make crossings` runs the block benches and the bandwidth bench at the four crossings, outside CI, and writes [doc/crossings.md](doc/crossings.md) from the sign-off's own verdicts.
- `make plots` redraws `doc/plots/` from the runs left under `build/`.
- `make flow` takes the logic through the ORFS flow into `build/flow` and redraws its picture.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models in `models/osdi` and `models/ngspice`).
- Icarus Verilog 13 for the logic bench and the reset test, Verilator 5 for the ramp's logic, and Yosys with `read_slang` for the synthesis check.
- OpenROAD-flow-scripts under `$FLOW_HOME` with the asap7 platform, and OpenROAD built with its GUI, which draws the layout picture offscreen.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, numba, matplotlib, spicelib, cocotb, pytest).
