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
                                      ├─► refmon ─┐ ref_lost    │               │
                                      ▼           ▼             ▼               ▼
                                    logic (sequencer, band search, lock detector, drift tracking, registers)
                                      │
                                      └─► pd, preset, en, inj_en, restart, nsel, icp, coarse, trim, trim_fast, lock, lol
```

The datasheet, with the ports, registers, results and power by block, is [doc/datasheet.md](doc/datasheet.md).

## Logic

The logic (`rtl/`, SystemVerilog, top `onefold_logic`) runs on ref_clk. Reset is asserted asynchronously and released synchronously. An invalid nsel (3) holds the DLL in reset and sets an error bit.

| State | Core controls | Leaves when |
|---|---|---|
| RESET | pd, preset | enabled with a valid nsel |
| BIAS | preset, pump powered | 64 cycles have passed |
| SEARCH | preset, injection off | the search ends (successive approximation on coarse, fb counted over 32-cycle gates), or CAL_FAIL at an end code |
| ACQUIRE | restart, then inj_en and en | outw has stayed low for LOCKCNT cycles and a gate with outw low throughout counted exactly 32 fb edges, or CAL_FAIL after 512 cycles |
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

Every figure below comes from one `signoff run signoff/onefold.toml` of commit 1e45eee in a clean clone (`.ci/run`, 647 tests passed, SIGNOFF OPEN). The column "From" says whether the figure comes from the schematic (hand-written SPICE on the ASAP7 models in ngspice) or from the model, and which bench made it. No figure comes from an extracted layout. Only the loop, doubled-wire loop and offset figures moved from the earlier clean-clone run of 09436de, because the loop now runs at one 2.5 ps step and the offset bench takes finer nominal runs; every other figure shown is the same to its digits.

The loop figures come from the `loop` bench (benches/loop.py), the whole transistor loop at N = 16, in two runs at a 2.5 ps step (100 points a ring cycle). The settling run (`loop_settle`) is launched by restart with the ring about 29 ps late (30 ps aimed, inside the measured capture curve; see `doc/model.md`) and runs 16, 21 and 11 injections at tt, ss and ff. At ss it hands over vctrl moved by the change still to come, from the steady ratio of its last errors. The ten-cycle run (`loop_ten`) continues from its node voltages for ten reference periods and gives the lock, jitter, duty and power figures. Both runs and the tuning ramp take the same step, so the ring's period does not change at the handover. At ff process the reference source has a corner every 2.5 ps from 50 ps before each edge to 100 ps after it, because without them the reference buffer stops the run near an edge at this step. The same bench runs the model from the same codes and start vctrl, with parameters from its own block runs at the corner and a quartic fit of its own tuning ramp.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Phase error at the first injection | 27.4 ps | 26.3 ps | 28.6 ps | 25 to 50 ps | schematic, loop_settle |
| Largest error, last 8 injections | 6.52 ps | 5.80 ps | 6.30 ps | at most 10 ps | schematic, loop_ten |
| Fabric cycles per reference period | 16 | 16 | 16 | 16 | schematic, both runs |
| vctrl in lock | 0.365 V | 0.364 V | 0.363 V | 0.25 to 0.45 V | schematic, loop_ten |
| Deterministic jitter of the injected cycle | 0.85 ps | 1.03 ps | 1.83 ps | at most 4 ps | schematic, loop_ten |
| Injected-cycle error, worst of 30 mismatch seeds and the nominal blocks | 5.12 ps | 6.69 ps | 3.90 ps | at most 4 ps | schematic block runs combined in the model, offset |
| Supply power at 4 GHz | 0.49 mW | 0.44 mW | 0.59 mW | at most 7 mW (tt) | schematic, loop_ten |
| Duty cycle at the spine (stretch) | 50.6 % | 51.6 % | 49.8 % | 45 to 55 % | schematic, loop_ten |
| Model against transistors, normalised step response, 20 injections | 4.3 % | 5.5 % | 4.5 % | at most 20 % | loop bench, model and schematic |
| Random jitter, 100 kHz to 125 MHz (estimate) | 0.83 ps | 1.17 ps | 0.61 ps | at most 5 ps (stretch 1 ps) | model from .noise and impulse sensitivity, model bench |
| Random jitter by source: ring, reference path, pump and bias, output buffer | 0.79 / 0.21 / 0.13 / 0.042 ps | 1.10 / 0.40 / 0.09 / 0.064 ps | 0.57 / 0.12 / 0.17 / 0.029 ps | | model, model bench |
| Divide ratios locked from reset, band search included | 3 of 3 | 3 of 3 | 3 of 3 | 3 | model with the RTL, model bench |
| Reset to lock flag, worst of N = 12, 16, 20 | 1.57 µs | 1.75 µs | 1.57 µs | at most 4 µs | model with the RTL, model bench |
| Lock drops over the 20 ms ramp, -40 to 125 °C and back | 0 | 0 | 0 | 0 | model with the RTL, ramp bench |
| Trim moves made by drift tracking in that ramp | 19 | 14 | 18 | at least 1 | model with the RTL, ramp bench |
| Ring drift at fixed codes over the ramp | 18.3 % | 14.6 % | 20.7 % | within each half of the tracking range | model, ramp bench |
| Each half of the tracking range, up and down (%) | 23.6 / 88.3 | 21.0 / 71.1 | 25.8 / 108.9 |  | model, ramp bench |
| Smaller half less the drift | 5.3 % | 6.4 % | 5.1 % | at least 0 | model, ramp bench |
| Injected-cycle error across a trim move, worst | 1.83 ps | 0.94 ps | 2.73 ps | at most 4 ps | model with the RTL and the model alone, ramp bench |
| Logic bench cases failed, of 12 | 0 |  |  | 0 | RTL with the model, logic bench (tt parameters) |
| Outputs unknown after reset | 0 |  |  | 0 | RTL, logic bench |
| Share of a reference move reaching the injected edge, ±T/8 | 1.045 | 0.988 | 1.040 | at least 0.98 | schematic, capture |
| vmon thresholds, vhi and vlo | 0.410 / 0.290 V | 0.388 / 0.275 V | 0.432 / 0.305 V | 0.25 to 0.45 V | schematic, vmon |
| Pump mismatch, 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) | schematic, pump |
| Adjacent band overlap | 51.9 % | 43.0 % | 49.5 % | at least 20 % | schematic, dline |
| Lowest band frequency | 1.31 GHz | 0.80 GHz | 2.19 GHz | at most 3.0 GHz | schematic, dline |
| Highest band frequency | 7.48 GHz | 5.38 GHz | 10.44 GHz | at least 5.0 GHz | schematic, dline |
| Trim unit step at mid trim, 4 GHz | 1.89 % | 1.58 % | 2.12 % |  | schematic, dline |
| Trim range from mid, up and down (%) | 18.5 / 83.0 | 15.9 / 63.4 | 20.5 / 100.2 |  | schematic, dline |
| Slewed move, 10 to 90 % of the period change, unit turned off | 483 periods | 802 periods | 288 periods | at least 250 reference periods | schematic, dline (drive run and gate sweep) |
| Largest period change in one reference period during a move | 0.0043 % | 0.0023 % | 0.0081 % | at most 0.25 % | schematic, dline |
| sel rise from the ring edge, N = 16, 4 GHz | -0.263 T | -0.217 T | -0.290 T | -0.375 to -0.125 T | schematic, counter |
| sel fall from the ring edge, N = 16, 4 GHz | 0.249 T | 0.300 T | 0.216 T | 0.125 to 0.375 T | schematic, counter |
| Reference buffer skew | 0.001 ps | 0.001 ps | 0.002 ps | within 0.5 ps | schematic, refbuf |
| PFD reset pulse | 25.5 ps | 34.4 ps | 17.8 ps | 20 to 30 ps | schematic, pfd |
| Late reference charge, share of a window | 0.74 | 0.85 | 0.67 | at most 1 | schematic, pfd_late |
| Pump overlap offset at 0.275 V | 0.16 ps | 0.65 ps | 0.13 ps | within 1 ps | schematic, pump_overlap |
| Pump settling after power-down | 68 ns | 74 ns | 62 ns | at most 200 ns | schematic, pump_settle |
| Output edge at 50 fF | 11.9 ps | 18.2 ps | 8.1 ps | at most 20 ps | schematic, outbuf |

The PFD reset pulse misses its 20 to 30 ps budget at ss and ff, because a gate delay moves by 1.9 to 1 between those corners and the budget allows 1.5 to 1. The PFD's gated nodes settle further apart in lock than their 1 ps budget, because the ring edge is slow (`doc/failures/ring-edge-rate.md`). Both are open in `signoff/pending`.

The `offset` bench (benches/offset.py) gives the injected-cycle error of 30 mismatch seeds. It reads the skews of the mux, PFD and refbuf paths and the pump's offset from short block runs at the corner and combines them per seed in the model's offset equation (`model/offset.py`, `doc/model.md`). The figure in the table above comes from the clean-clone run of 1e45eee, with the bench's nominal runs at a 1 ps largest step. The worst seed misses 4 ps at tt and ss, because the PFD's small devices set the spread (`doc/failures/offset-pfd-mismatch.md`), and the row is open in `signoff/pending`.

The random jitter is an estimate and is labelled so. ngspice's devices are silent in transient, so it comes from the ring's impulse sensitivity (20 small charge kicks in one free-running transient) and `.noise` at frozen points of the cycle, with the reference path, the pump and bias and the output buffer from `.noise` at their own switching points. The model passes each source through the DLL's own transfer and integrates from 100 kHz to 125 MHz (`doc/model.md`).

![Phase noise by source at tt (estimate)](doc/plots/phase_noise_tt.png)

### Trim

The trim is 32 equal units of starving current, eight a stage, and the logic drives them as thermometer lines, so every move turns exactly one unit on or off. Each unit's gate is slewed by its own cell in `trimdrv` (2.2 MΩ and 1 pF, a bypass that the logic closes outside drift tracking). The `dline` bench measures the drive's slew in a run of one cell alone and the ring period at nine voltages of the moving unit's gate, and the model plays every move through both. A move reaches the ring over several hundred reference periods, so the loop follows it with an error of 1 to 3 ps.

### Reference monitor

refmon (`spice/refmon.sp`) flags a stopped reference with no clock of its own. It holds two RC timers of 600 kΩ and 20 fF, scaled by rscale and cscale. One charges while ref_clk is high and is emptied while it is low, the other does the reverse, so a running reference keeps both near zero. A reference stopped at either level lets one timer reach its inverter's threshold, and a NAND of the two thresholds drives ref_lost. The first edge back empties the timer, and ref_lost falls within 0.3 ns. The timeout follows rscale times cscale, which spans 2.25 to 1 between ss and ff, so it is centred at about 9 ns (tt) to keep 2.4 ns from the 16 ns limit at ss and 3.8 ns above the 2 ns half-period at ff.

In the core, rst is the logic's pd, which is high only in RESET. There the logic has nothing to drop, so the monitor holds ref_lost low and its timers draw no current.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | refbuf's logic clock, loaded by a one-fin inverter |
| rst | in | high holds ref_lost low and cuts both timers off (pd in the core) |
| ref_lost | out | high from the timeout after the last reference edge until the first edge back |

The `refmon` bench drives the reference through 50 Ω into refbuf with its PFD, mux and logic-clock loads, as the refbuf bench does. One run stops a 30 ps-edged reference high and then low for 16.5 ns each, and a second run drives a 250 MHz triangle wave (2 ns edges) for the false-assertion count. A triangle is the slowest edge a 250 MHz reference with a 50 % duty can have, and it moves the buffer's switching point the furthest, which stretches one half-period, the time a timer runs before it is emptied.

The `refstop` bench runs the whole core on transistors with `onefold_logic` in co-simulation (ngspice's d_cosim on Icarus). A bench wrapper (`benches/refstop_logic.sv`) holds the logic in reset while the supply ramps, then sets it to LOCKED at the end of its restart cycle with the loop bench's codes. The reference launches the ring, injects once and stops low. refmon asserts ref_lost, the logic drops inj_en, en and lock with no clock edge, and the ring must run free. The bridges and the co-simulation default to 1 ns of delay, so each is set to 1 ps, and the logic's outputs have 20 ps edges.

The figures below come from `signoff sim signoff/onefold.toml BENCH --corner C` runs of the `refmon` and `refstop` benches on the schematic, one corner at a time, on the tree that added them. They are not part of the clean-clone run above.

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Last edge to ref_lost, stopped high | 9.19 ns | 13.61 ns | 5.80 ns | at most 16 ns | schematic, refmon |
| Last edge to ref_lost, stopped low | 9.21 ns | 13.64 ns | 5.81 ns | at most 16 ns | schematic, refmon |
| ref_lost rising at 250 MHz, 2 ns and 30 ps edges | 0 | 0 | 0 | 0 | schematic, refmon |
| First edge back to ref_lost falling, worse stop | 0.23 ns | 0.26 ns | 0.17 ns | at most 8 ns | schematic, refmon |
| Monitor supply power, reference running | 0.87 µW | 0.69 µW | 1.13 µW |  | schematic, refmon |
| Last edge to ref_lost, whole core stopped low | 9.20 ns | 13.62 ns | 5.80 ns | at most 16 ns | schematic with the RTL, refstop |
| ref_lost to inj_en, en and lock falling | 12.2 ps | 13.2 ps | 12.6 ps |  | schematic with the RTL, refstop |
| Ring edges in the 2 ns before ref_lost | 0 | 0 | 0 | 0 | schematic with the RTL, refstop |
| Ring edges in 1.5 ns of free running (6 at 4 GHz) | 6 | 6 | 6 | at least 4 | schematic with the RTL, refstop |
| Highest sel after inj_en falls, share of vdd | 0.005 | 0.008 | 0.006 | at most 0.1 | schematic with the RTL, refstop |
| vctrl at the stop and at the end of the run | 0.356 / 0.259 V | 0.345 / 0.187 V | 0.358 / 0.299 V |  | schematic with the RTL, refstop |
| CPU minutes, refmon / refstop | 1.07 / 3.90 | 1.08 / 3.97 | 2.63 / 3.19 |  | this machine, with other runs beside them |
| Time points, refmon / refstop | 15704 / 10034 | 15704 / 11794 | 26109 / 8673 |  |  |

At ss the ring is launched at 5.3 ns and injected at 9.3 ns, and the reference stops low at 11.25 ns. At 13.25 ns sel opens the next window, and the mux holds the ring high on the stopped reference. ref_lost rises at 24.87 ns, inj_en falls 13 ps later, sel falls with it, and the ring runs again at about 4 GHz. While the window stays open the PFD holds dn, so vctrl falls until en drops. The run releases the bias's power-down only 1 ns in, so the pump's current is still rising during the stall, and a settled pump at 40 µA would take vctrl to ground in about 6 ns. The relock from SEARCH starts from the preset, so this costs only the relock. The refstop run takes 2.5 ps steps, because at 5 ps it stalls at tt and ff (`doc/failures/refstop-step-stall.md`), and its supply ramps from a tenth of vdd. It costs 3.2 to 4.0 CPU minutes a corner here, with the machine loaded by other runs, against the 2 aimed at. The refmon bench takes about a minute, and 2.6 at ff, where its stop run stalls at 5 ps and reruns at half the step.

### Doubled wire loads

On ASAP7 no analog block is drawn, so the delay line and the mux are rerun with every wire load doubled (`wire` = 0.3 fF on their nets, every other block as it is). `dline2x` is the delay-line bench with that load, and `loop2x` the whole transistor loop, which picks its own band, starts at its own lock voltage and runs a short settling run and ten reference periods at 100 points a cycle. `capture2x` is the capture run with that load, at the band that `loop2x` locks on. At ss its worst share is far below the nominal-wire figure: a ring late by 0.125 to 0.15 T gets its reference 10 to 17 ps after sel rises, inside the mux's handover, and with the doubled load the share over that step falls to 0.52. The row stands in `signoff/pending`.

| Margin | tt, wire / 2 × wire | ss, wire / 2 × wire | ff, wire / 2 × wire | Runs |
|---|---|---|---|---|
| Band overlap | 51.9 / 34.0 % | 43.0 / 24.0 % | 49.5 / 34.4 % | dline, dline2x |
| Lowest band frequency | 1.31 / 1.26 GHz | 0.80 / 0.77 GHz | 2.19 / 2.12 GHz | dline, dline2x |
| Highest band frequency | 7.48 / 7.23 GHz | 5.38 / 5.14 GHz | 10.44 / 10.18 GHz | dline, dline2x |
| Trim unit step at mid trim | 1.89 / 1.87 % | 1.58 / 1.55 % | 2.12 / 2.11 % | dline, dline2x |
| Trim range up from mid | 18.5 / 18.4 % | 15.9 / 15.7 % | 20.5 / 20.4 % | dline, dline2x |
| vctrl sensitivity | 0.803 / 0.795 /V | 0.689 / 0.675 /V | 0.848 / 0.844 /V | dline, dline2x |
| Deterministic jitter | 0.85 / 0.23 ps | 1.03 / 1.58 ps | 1.83 / 1.48 ps | loop_ten of loop and loop2x |
| Settled error | 6.52 / 6.26 ps | 5.80 / 5.66 ps | 6.30 / 6.12 ps | loop_ten of loop and loop2x |
| vctrl at lock | 0.365 / 0.382 V | 0.364 / 0.388 V | 0.363 / 0.352 V | loop_ten of loop and loop2x |
| Worst capture share, ±T/8 | 1.045 / 1.043 | 0.988 / 0.516 | 1.040 / 1.043 | capture, capture2x |

### Crossings

`make crossings` runs each block's shortest bench once, outside CI, at slow process and cold, fast process and hot at the low supply, and ss against ff passives both ways. The results, failures included, are in `doc/crossings.md`. The pump misses its mismatch and overlap rows with ss transistors and fast passives, where I_CP rises to 68 µA, and the PFD reset pulse misses where the ss corner does. These stand in `signoff/pending`. The pfd_late and delay-line benches stalled at three crossings; they now rerun a stalled run at a smaller step (or, for pfd_late's switching run, from the settled node voltages) and meet their rows there.

![Lock from restart at tt, transistors and model](doc/plots/lock_tt.png)

![Coarse bands at tt](doc/plots/tuning_tt.png)

`doc/plots.py --whole` draws the plots from the dline, loop and model runs of a whole sign-off run at tt.

### Logic layout

`flow/run.sh` takes the logic through the kit's stock ORFS flow on the asap7 platform. Yosys reads the SystemVerilog through slang and maps it at the slow corner, and every repair step after it sees the slow and fast corners, with a hold margin of 20 ps. The flow's own repair after the clock tree is replaced by one that runs once the constraints have been read again with propagated clocks (`flow/post_cts.tcl`). The routed layout is then timed with OpenSTA at each corner alone, on the parasitics that OpenRCX extracted from it.

The constraints (`flow/constraint.sdc`) put ref_clk, fb and ref_lost on clocks of 4 ns with 5 % early and late derates. The register bus and the outputs get 1 ns of the period outside the logic. The Gray-coded fb count is bounded to 1 ns, under the shortest fb period of band search, and reset, the core's level flags and the other crossings to 2 ns, with no hold check on any of them. fb is counted at its in-lock period, and the flow's own report puts the fb counter's highest clock at 1.75 GHz, above the 0.87 GHz that fb reaches in the fastest band at N = 12.

| Figure | slow | fast | Limit |
|---|---|---|---|
| ref_clk period | 4.0 ns | 4.0 ns | at most 4.0 ns |
| Derate, early and late | 5 % | 5 % | at least 5 % |
| Worst setup slack | 0.576 ns | 0.802 ns | at least 0 |
| Worst hold slack | 0.036 ns | 0.019 ns | at least 0 |
| Detailed-routing violations | 0 | | 0 |
| Power at 250 MHz | 0.121 mW | 0.191 mW | |
| Die area, cell area | 600.7 µm², 212.5 µm² | | |
| Cells, tap and tie cells included | 1851 | | |

These figures come from the routed layout of the logic in one `signoff sim signoff/onefold.toml flow` of commit 4a99d27, which took 11.4 CPU minutes (7.9 minutes of wall time) with the flow on two cores, on a machine loaded by other runs. The clean-clone run of 1e45eee gave the same slack, violations and power, in 11.4 CPU minutes. The same bench took 13.5 CPU minutes there with the earlier floorplan (45 % utilisation, density 0.65, no padding), against 10.3 in the clean-clone run. The floorplan is sized for 35 % utilisation (42 % after repair) at a placement density of 0.50, and the cells are padded apart by three sites a side in global placement and two in detailed placement, because that cuts pin access to a third. Detailed routing still takes about 6 CPU minutes, because its first two iterations each cost over 2 minutes at any floorplan we tried (see the note on the flow's run time). The power is the flow's own report with its default switching activity, and it counts ref_lost as a running clock. Every one of the 218 flip-flops is DFFASRHQNx1, the kit's only flop with an asynchronous control, so each takes a tie cell on the set or reset that it does not use.

![Routed logic, power nets hidden](doc/plots/logic_layout.png)

The planted fault `tests/faults/flow_no_derate.patch` leaves the derate out of the constraints. Applied to a copy of the tree and run by hand, the flow bench printed derate_pct = 0 and missed the flow_derate row, while every slack row was still met. A `signoff sim` of the flow bench on a copy of the `flowtime` tree with the fault applied gave the same (9.5 CPU minutes).

### Planted faults

Four slips that a designer could make are planted by `signoff run` in a copy of the project, each as a patch in `tests/faults/` that says so in its first lines, and each must make a row fail that passes without it.

| Fault | Slip | Row that fails |
|---|---|---|
| loop_capacitor_prefix | loop capacitor written 0.64n for 0.64p (`spice/lf.sp`) | modes_lock (model bench) |
| sink_leg_fins | one sink leg of the pump with 200 fins for 400 (`spice/pump.sp`) | pump_mismatch (pump bench) |
| lol_clear_any_write | LOL cleared by any write to its register (`rtl/registers.sv`) | logic_bench (logic bench) |
| flow_no_derate | the derate left out of the flow's constraints (`flow/constraint.sdc`) | flow_derate (flow bench) |

The faults check passed 4 of 4 in the clean-clone runs of 1e45eee (956 s) and 058d3d8 (1,786 s). A coarse-bank capacitor of the wrong weight was tried as the model fault first, but the model then sampled the bands at four codes and did not see it (see `doc/model.md`), so the delay-line bench's overlap row is its only guard.

### Release

`signoff run --release` refuses `--only` and runs every check. A whole release run of a148e25 (before refmon and the offset bench were merged) was made at low priority beside a clean-clone run. It ended SIGNOFF FAIL on its spec check, with the open rows pfd_gated_skew_loop and capture_share_wire2x printed as failures. The counter deck at ff and the pfd deck at tt timed out, because the run beside it left them no CPU, so their rows (pfd_reset among them) gave no value. Its faults check passed 4 of 4. No release can be cut while rows stand open in `signoff/pending`.

### Bench run time

CPU minutes (bench_cpu_min, the script and every ngspice, Icarus, Verilator and OpenROAD run it waited for) and transient points (sim_time_points, every point ngspice took) of each command bench at each corner in the clean-clone run of 058d3d8, on an 8-core machine with up to eight benches side by side. Every bench makes each run that it reads, as the sign-off judges each bench on its own runs. The deck benches print neither. Their logs gave about 39,100 points a corner for counter (about 5 CPU minutes), 2.0 to 2.7 minutes for pfd, 0.3 to 0.4 for refbuf and 0.05 for outbuf.

| Bench | tt | ss | ff | Runs |
|---|---|---|---|---|
| loop | 24.4 (71,454 points) | 27.0 (79,523) | 26.8 (79,557) | tuning, pre-run, settling run, ten-cycle run, block runs for the model |
| loop2x | 12.5 (31,628) | 13.7 (34,848) | 15.4 (36,362) | tuning, pre-run, short settling run, ten-cycle run |
| model | 13.9 (120,103) | 16.0 (146,652) | 15.1 (117,226) | block runs, band table on about twenty codes, capture at N = 12, 16 and 20, whole-core tuning ramp, noise and kick runs, lock from reset at three N |
| ramp | 13.6 (151,233) | 16.3 (191,846) | 13.5 (130,498) | block runs with band tables at three temperatures, 2 × 20 ms of model with the RTL |
| capture | 8.1 (39,373) | 10.4 (49,137) | 9.3 (39,632) | N = 12, 16 and 20 |
| capture2x | 5.5 (24,949) | 5.1 (25,440) | 5.5 (24,414) | N = 16 and 20 |
| offset | 4.3 (3,007) | 4.0 (3,024) | 5.0 (5,079) | 30 seeds on the timing paths and the pump |
| refstop | 4.4 (10,037) | 4.5 (11,797) | 4.0 (8,676) | core with the RTL, reference stopped low |
| dline | 3.8 (51,732) | 4.0 (55,254) | 4.6 (66,985) | |
| dline2x | 3.2 (52,891) | 3.7 (56,725) | 5.8 (68,182) | |
| pfd_late | 2.2 (16,546) | 2.0 (16,546) | 2.2 (16,553) | |
| refmon | 1.3 (15,706) | 1.6 (15,706) | 3.0 (31,207) | |
| pump_overlap | 0.8 (8,091) | 0.7 (8,069) | 0.9 (8,119) | |
| pump_settle | 0.6 (15,065) | 0.6 (15,067) | 0.7 (15,069) | |
| vmon | 0.6 (32,320) | 0.5 (32,187) | 0.5 (32,516) | |
| pump | 0.3 (2,586) | 0.3 (2,586) | 1.1 (2,586) | |
| flow | 9.8 | | | once, at no corner |
| logic | 0.9 | | | once, at no corner |
| Sum of the command benches | 110.1 (flow and logic included) | 110.1 | 113.2 | 333 in all |

The four faults took 56.5 CPU minutes (the model fault 43.7, the flow fault 9.4, the pump fault 2.3, the logic fault 1.1) and all four were caught, and the whole `.ci/run` took 413 CPU minutes (user and system time, tests included) and 78 minutes on 8 cores, against 200; other simulations ran beside it in its last 25 minutes. The limit stays open in `signoff/pending`, and the note on the run-time budget gives the rounds of cuts. That run ended SIGNOFF FAIL on rows that later commits mend or hold open: the band search's margin checks (taken out again, see the note on them) missed trim_move_error at ss and search_fast_side, band_fit missed at every corner (open), and loop2x at ss stopped with its ten-cycle run 0.21 ps from settled (its settling run now takes 9 injections). On the tree after those commits, `signoff sim` runs of the model and ramp benches at tt, ss and ff and of loop2x at ss met every row but band_fit and the stretch row rj_stretch (trim_move_error 1.59, 0.79 and 2.37 ps; loop2x at ss dj 2.31 ps, settled 4.91 ps).

The rows not yet met or built are listed in `signoff/pending`, which CI prints. The design review and the runs that cover it are in `doc/design_review.rst`, and the design failures met on the way are in `doc/failures/`.

## Tools

The project needs these tools on the machine:

- `signoff`, the sign-off command. It runs the benches at the typical, slow and fast corners and holds each figure to the specification. Only a run whose last line is SIGNOFF PASS is signed off. While rows stand in `signoff/pending`, a clean run ends SIGNOFF OPEN.
- ngspice 45 with OSDI, and the ASAP7 kit under `$PDK_ROOT` (BSIM-CMG models in `models/osdi` and `models/ngspice`).
- Icarus Verilog 13 for the logic bench and the reset test, Verilator 5 for the ramp's logic, and Yosys with `read_slang` for the synthesis check.
- OpenROAD-flow-scripts under `$FLOW_HOME` with the asap7 platform, and OpenROAD built with its GUI, which draws the layout picture offscreen.
- Python 3.11 with the packages in `requirements.txt` (numpy, scipy, numba, matplotlib, spicelib, cocotb, pytest).

## Use

On a fresh machine, two commands do all the set-up:

- `make loop` installs the Python packages and runs the main job, the whole transistor loop at the typical corner, printing its figures (about 30 minutes).
- `make test` installs the same packages and runs the tests of the measurements, the model and the logic.

Other targets: `make sim BENCH=pump CORNER=ss` runs one bench at one corner, `make signoff` runs the whole sign-off, `make crossings` runs the block benches at the crossings outside CI and rewrites the table in `doc/crossings.md`, `make plots` redraws `doc/plots/` from the runs left under `build/`, and `make flow` takes the logic through the ORFS flow into `build/flow` and redraws `doc/plots/logic_layout.png` from the routed layout.

## Layout

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `onefold_core.sp`, which wires them |
| `rtl/` | the control logic, one module a file, and `files.f` |
| `flow/` | the ORFS configuration, constraints and run script of the logic, and the scripts for its corner timing and picture |
| `model/` | the loop model, its parameter table and the block characterisation |
| `benches/` | ngspice decks and the scripts of the command benches, with `runner.py` (the one ngspice runner) and `measure.py` for raw files; `behavioural/` holds the development loop of B-sources and XSPICE |
| `tests/` | pytest cases, the logic testbenches in `logic/`, and the decks and parameter sets they read in `cases/` |
| `signoff/` | `onefold.toml`, the copy of the locked limits, and `pending` |
| `doc/` | design review, model, failure notes and plots |
