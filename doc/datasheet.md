# onefold datasheet

onefold is a multiplying DLL that clocks the network-on-chip fabric of a switch ASIC. It takes a 250 MHz reference to 3.0, 4.0 or 5.0 GHz with a divide ratio N of 12, 16 or 20. The design is pre-layout, on the ASAP7 predictive FinFET models, for 0.7 V ±5 % and -40 to 125 °C.

A ring of five inversions runs at N times the reference. It is made of an injection mux and four current-starved stages. Every N ring cycles the select counter opens the mux, and a clean reference edge replaces the ring's edge. The phase error is reset once a reference period, and the loop is first order. A tri-state PFD compares the reference edge with the ring edge that arrives at the mux at the same time. A regulated-cascode charge pump with wide-swing mirror bias turns the error into charge on the loop capacitor, whose voltage (vctrl) trims the starving current of the stages.

The coarse band (64 switched-capacitor codes) is found once by a band search. The trim (32 equal units of starving current) is then moved one unit at a time by drift tracking to keep vctrl inside its control window from -40 to 125 °C. The control logic runs on the reference clock.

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

The analog core is the subcircuit `onefold_core` in `spice/onefold_core.sp`, one block a file in `spice/`. The logic is the SystemVerilog module `onefold_logic` in `rtl/`. A reference-activity monitor (refmon) in the core raises ref_lost when the reference stops, with no clock of its own.

## Operating conditions

| Condition | Value |
|---|---|
| Supply | 0.7 V, 0.665 to 0.735 V |
| Temperature | -40 to 125 °C |
| Reference | 250 MHz, driven through 50 Ω |
| Output | 3.0, 4.0 or 5.0 GHz into a 50 fF spine load |
| Corners | tt (0.7 V, 25 °C), ss (0.665 V, 125 °C, passives +20 %), ff (0.735 V, -40 °C, passives -20 %) |
| Models | ASAP7 BSIM-CMG, ideal resistors and capacitors scaled by rscale and cscale, 0.15 fF wire load on every local net |

## Ports

The macro is the analog core and the logic, wired to each other as in the second table. No netlist joins the two yet, apart from the refstop bench, which runs the RTL in co-simulation with the transistor core. In the model, ramp and logic benches cocotb connects the logic to the loop model in place of the core.

| Port | Direction | Width | Description |
|---|---|---|---|
| ref_in | input | 1 | 250 MHz reference into the reference buffer |
| nsel | input | 2 | divide select: 0 for N = 12, 1 for N = 16 and 2 for N = 20, with 3 invalid |
| reset | input | 1 | asserted asynchronously, released synchronously to ref_clk |
| reg_addr | input | 3 | register address |
| reg_write | input | 1 | write strobe, taken on the rising edge of ref_clk |
| reg_wdata | input | 8 | write data |
| reg_rdata | output | 8 | read data of the addressed register, combinational on reg_addr |
| clk_fabric | output | 1 | fabric clock at N × 250 MHz |
| lock | output | 1 | lock flag |
| lol | output | 1 | sticky loss-of-lock flag, also high while the reference is lost |
| vdd, vss | supply | | 0.7 V core supply and ground |

The register port runs on ref_clk, which is the reference after the core's buffer. Its timing therefore follows the reference.

| Signal | From | To | Description |
|---|---|---|---|
| ref_clk | core | logic | buffered reference, the logic's clock |
| fb | core | logic | one pulse every N ring cycles, counted by the lock detector and the band search |
| early, outw | core | logic | PFD flags: ring early, and comparison outside the lock window or without a reference edge at the open gates |
| vhi, vlo | core | logic | vmon comparators: vctrl above or below its tracking band |
| ref_lost | refmon | logic | reference stopped, asserted within 16 ns of the last edge |
| pd, preset | logic | core | bias and pump power-down, loop capacitor preset to vdd/2 |
| en, inj_en, restart | logic | core | pump enable, injection enable, counter restart from a reference edge |
| nsel1, nsel0 | logic | core | divide ratio in force |
| icp1, icp0 | logic | core | pump current code |
| coarse[5:0] | logic | core | coarse band code |
| trim[31:0] | logic | core | trim units as thermometer lines |
| trim_fast | logic | core | bypass of the trim slew cells |
| vctrl | core | | control voltage, brought out for test only |

## Registers

| Address | Register | Access | Fields |
|---|---|---|---|
| 0 | CTRL | read/write | enable (bit 0, reset 1), track_en (1, reset 1), relock_en (2, reset 1), band_override (3, reset 0), trim_refused (7, read only, set by a TRIM write above 32 and cleared by a CTRL write) |
| 1 | STATUS | read only | lock (0), state (3:1), cal_fail (4), track_limit (5), bad_nsel (6), ref_lost (7) |
| 2 | LOL | read, write 1 to clear | lol (0), sticky |
| 3 | COARSE | read, write with band_override | coarse code (5:0) |
| 4 | TRIM | read, write with band_override | trim code, 0 to 32 (mid 16), with a larger write refused |
| 5 | ICP | read/write | pump current code (1:0), reset 2 |
| 6 | LOCKCNT | read/write | cycles of outw low needed for lock, reset 32 |

The state field reads 0 to 6 for RESET, BIAS, SEARCH, ACQUIRE, LOCKED, CAL_FAIL and HOLD.

## Start-up and lock

After reset the sequencer takes the DLL through the states below, one decision a ref_clk cycle. Every count is in reference cycles.

| State | Core controls | Leaves when |
|---|---|---|
| RESET | pd, preset | enable is set and nsel is valid |
| BIAS | preset, bias and pump powered | 64 cycles have passed, to SEARCH (or to ACQUIRE with band_override) |
| SEARCH | preset, injection and pump off | the search ends, to ACQUIRE, or to CAL_FAIL when it ends at code 0 or 63 more than 2 counts from the target |
| ACQUIRE | restart for one cycle with inj_en, then en from the launch edge two cycles after restart rose | outw has stayed low for LOCKCNT cycles and a 32-cycle gate with outw low throughout counted 32 fb pulses, to LOCKED, or CAL_FAIL after 512 cycles |
| LOCKED | inj_en, en, lock, drift tracking | outw high for 4 cycles or a gate with another count, to SEARCH, or to HOLD when relock_en is clear, with LOL set |
| CAL_FAIL | preset | enable is cleared |
| HOLD | inj_en, en | enable is cleared |

The band search is a successive approximation on the coarse code with injection off. Each trial waits 8 cycles and counts fb over a 32-cycle gate, and the search ends on whichever of the two neighbouring codes gives the count nearer 32. Trim is held at mid (16) during the search. With band_override set the search is skipped and the written COARSE and TRIM codes are used.

Acquisition starts with restart. The counter is held with sel high and the mux holds the ring at the reference level. The counter's latch keeps the hold until the reference falls after restart drops, and the reference rising edge after that launches the ring with the counter at zero. The PFD's gates are open through the hold, and the held ring node rises soon after the reference falls, so en must stay low until the launch edge. Because the search counts whole fb pulses and lock needs 32 fb pulses in a 32-cycle gate, a harmonic lock at N·T = 2·T_ref is not flagged.

The model with the RTL locks all three divide ratios from reset at every corner, in at most 1.57, 1.75 and 1.57 µs at tt, ss and ff against 4 µs (model bench, clean-clone run of 0eefdc7).

The `acquire` bench runs the whole core on transistors at N = 16 with `onefold_logic` in co-simulation, through the sequencer's own entry into ACQUIRE. A bench wrapper (`benches/acquire_logic.sv`) starts the logic in SEARCH as the band search ends, on the code that a count search leaves on the core's own tuning (12, 3 and 30 at tt, ss and ff), with the bias settled by the loop bench's pre-run. The sequencer then raises restart and inj_en, drops preset and raises en by itself, and the run goes on for four injections after the launch. Its rows hold the vctrl step from the SEARCH-to-ACQUIRE edge to the first injection within ±5 mV, and require every one of the four injections to capture the reference edge. In the clean-clone run of 0eefdc7 the step was 0.025, 0.007 and 0.013 mV at tt, ss and ff, en rose with the launch, and all four injections captured. The ring started 43 and 117 ps early at tt and ss and 17 ps late at ff, and the error fell to -28.6, -81.4 and 2.2 ps by the fourth injection.

An invalid nsel (3) holds the DLL in RESET and sets bad_nsel. Clearing enable returns it to RESET from any state, which is the only way out of CAL_FAIL and HOLD.

## Loss of lock and of the reference

In LOCKED the lock detector watches outw and the fb count. Lock drops after 4 consecutive cycles with outw high or after a gate that did not count 32, and LOL is set. fb is counted on its own edge and the count is sampled on the falling edge of ref_clk. A locked loop whose fb edge sits on the sampling edge therefore does not drop lock.

ref_lost clears lock, inj_en and en without a clock edge and sets LOL at once. With injection off the ring runs free instead of stalling on a stopped reference. Only the release of ref_lost is synchronised, and the sequencer then relocks from SEARCH (or goes to HOLD). refmon raises ref_lost with no clock of its own, as described below.

## Reference monitor

refmon (`spice/refmon.sp`) flags a stopped reference with no clock of its own. It holds two RC timers of 600 kΩ and 20 fF, scaled by rscale and cscale. One charges while ref_clk is high and is emptied while it is low, the other does the reverse, so a running reference keeps both near zero. A reference stopped at either level lets one timer reach its inverter's threshold, and a NAND of the two thresholds drives ref_lost. The first edge back empties the timer, and ref_lost falls within 0.3 ns. The timeout follows rscale times cscale, which spans 2.25 to 1 between ss and ff, so it is centred at about 9 ns (tt) to keep 2.4 ns from the 16 ns limit at ss and 3.8 ns above the 2 ns half-period at ff.

In the core, rst is the logic's pd, which is high only in RESET. There the logic has nothing to drop, so the monitor holds ref_lost low and its timers draw no current.

| Port | Direction | Function |
|---|---|---|
| ref_clk | in | refbuf's logic clock, loaded by a one-fin inverter |
| rst | in | high holds ref_lost low and cuts both timers off (pd in the core) |
| ref_lost | out | high from the timeout after the last reference edge until the first edge back |

The `refmon` bench drives the reference through 50 Ω into refbuf with its PFD, mux and logic-clock loads, as the refbuf bench does. One run stops a 30 ps-edged reference high and then low for 16.5 ns each, and a second run drives a 250 MHz triangle wave (2 ns edges) for the false-assertion count. A triangle is the slowest edge a 250 MHz reference with a 50 % duty can have, and it moves the buffer's switching point the furthest, which stretches one half-period, the time a timer runs before it is emptied.

The `refstop` bench runs the whole core on transistors with `onefold_logic` in co-simulation (ngspice's d_cosim on Icarus). A bench wrapper (`benches/refstop_logic.sv`) holds the logic in reset while the supply ramps, then sets it to LOCKED at the end of its restart cycle with the loop bench's codes. The reference launches the ring, injects once and stops low. refmon asserts ref_lost, the logic drops inj_en, en and lock with no clock edge, and the ring must run free. The bridges and the co-simulation default to 1 ns of delay, so each is set to 1 ps, and the logic's outputs have 20 ps edges.

The figures below come from `signoff sim signoff/onefold.toml BENCH --corner C` runs of the `refmon` and `refstop` benches on the schematic, one corner at a time, on the tree that added them. They are not part of the clean-clone run of the results.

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

At ss the ring is launched at 5.3 ns and injected at 9.3 ns, and the reference stops low at 11.25 ns. At 13.25 ns sel opens the next window, and the mux holds the ring high on the stopped reference. ref_lost rises at 24.87 ns, inj_en falls 13 ps later, sel falls with it, and the ring runs again at about 4 GHz. While the window stays open the PFD holds dn, so vctrl falls until en drops. The run releases the bias's power-down only 1 ns in, so the pump's current is still rising during the stall, and a settled pump at 40 µA would take vctrl to ground in about 6 ns. The relock from SEARCH starts from the preset, so this costs only the relock. The refstop run takes 2.5 ps steps, because at 5 ps it stalls at tt and ff (`doc/failures/refstop-step-stall.md`), and its supply ramps from a tenth of vdd. It cost 5.1, 4.9 and 10.4 CPU minutes at tt, ss and ff in the clean-clone run of 0eefdc7, against the 2 aimed at, because at ff the run stalls at 2.5 ps after the stop and reruns at 1.25 ps. The refmon bench takes about a minute, and 2.6 at ff, where its stop run stalls at 5 ps and reruns at half the step.

## Drift tracking

Once locked, the ring period drifts with temperature by up to 20.6 % at fixed codes over -40 to 125 °C (ramp bench, model, ff). The figures of this section come from the clean-clone run of b70a26e. The loop takes up the first part in vctrl, and drift tracking moves the trim before vctrl leaves its window.

- vmon compares vctrl with two thresholds on each ref_clk cycle (vhi at 0.410 V and vlo at 0.290 V at tt, vmon bench, schematic).
- After vhi or vlo has held for 8 cycles, one more trim unit is turned on (vhi) or off (vlo).
- Tracking then waits 4096 cycles before the next move, and track_limit is set at code 0 or 32.

The trim is 32 equal units of starving current, eight a stage, driven as thermometer lines. A move turns one unit on or off and does not pass through a binary carry. Each unit's gate is slewed by its own cell in `trimdrv` (2.2 MΩ and 1 pF). A move that turns a unit off takes 482, 799 and 289 reference periods from 10 to 90 % at tt, ss and ff, and the period changes by at most 0.0081 % in one reference period (dline bench, schematic). The loop follows the move with an injected-cycle error of 1.99, 1.01 and 3.10 ps (ramp bench, model). Outside drift tracking, trim_fast closes a bypass across the slew cells, and reset, band search and acquisition see each trim setting at once.

Over the 20 ms ramp from -40 to 125 °C and back, the model with the RTL (ramp bench) makes 17 to 19 trim moves and lock does not drop at any corner. Each half of the trim range covers the ring's drift with 4.4 % of the period to spare at the worst corner (ff).

## Charge pump

The pump is a regulated-cascode pump with a drain-equalised wide-swing mirror. Its unit legs are 2 µm long, five to a side, and the icp code switches three of them to give 20, 30, 40 or 50 µA (40 µA at the reset code 2 at tt). The output cascodes are regulated by five-transistor OTAs, with NMOS input for the PMOS cascodes and PMOS input for the NMOS cascodes. The switches steer the current between vctrl and a dump node that a unity-gain follower holds at vctrl, which keeps the cascode drains still when a switch changes over. The bias is a constant-gm reference, and I_CP follows temperature over the bias resistor and spreads with rscale.

### From the published 350 nm pump to 0.7 V FinFET

The technique comes from "A charge pump with high precision and wide operating range for the PLL of a CMOS image sensor". Its section II.2 takes a cascode current source with a wide-swing current-mirror bias as the conventional pump, which keeps the headroom of each source to two overdrives. Section II.3 regulates the cascodes with two OTAs (OTAN and OTAP), which multiplies the output resistance of each source by the OTA's gain without taking swing. In the paper's simulations the OTAs are five-transistor differential pairs with a gain of 30 V/V, at 3.3 V and 100 µA. Its Table 1 gives 0.4 V of headroom a side and 2.5 V of swing, with a largest mismatch of 3.84 µA for the conventional pump and 0.22 µA for the regulated one.

The second reference is "The Design of a Low Power and Wide Swing Charge Pump Circuit for Phase Locked Loop" by Pu, Ko, Kim, Park and Lee, written in Korean with an English abstract and tables (Korean title in translation: Design of a low-voltage charge pump circuit for a phase-locked loop with a wide output voltage range). It builds a low-voltage current sink at 1.2 V in 0.13 µm CMOS. In its section II.2 the mirror's gate is set by a diode-connected device so that the mirror saturates at a low overdrive, and two feedback amplifiers (a common-gate and a common-source stage) regulate the mirror device's drain-source voltage. Its Table 1 compares published pumps by swing and current variation. The pump of that paper swings from 0.11 to 1.0 V at 1.2 V with 0.1 % variation, and a 65 nm pump at 1.0 V swings from 0.22 to 0.75 V with 10 %.

We kept the regulated cascode on both sides, the five-transistor OTAs and a mirror whose drain is held at a low reference voltage. We kept the second paper's point that at a low supply the mirror's drain voltage must be regulated by feedback rather than left to a stacked cascode bias, but not its two-amplifier regulator or its 2:1 mirror. Three things changed.

**Headroom.** At 0.665 V, 125 °C (U_T = 34 mV) and vctrl = 0.45 V the source stack has 215 mV, and at vctrl = 0.25 V the sink stack has 250 mV. A device is saturated only above about 3.5 U_T, and the stack was budgeted as mirror 120 mV, cascode at least 80 mV and switch at most 15 mV. As built, the mirror legs sit below their saturation voltage at all three corners. The OTAs hold the output legs' drains equal to the reference legs' drains, and matching rests on equal drain voltages rather than on output resistance. The pump bench prints each device's margin above its saturation voltage (drain-source voltage less vdssat) with up and dn on.

| Device, vctrl | tt | ss | ff |
|---|---|---|---|
| up mirror leg, 0.45 V | -45.5 mV | -105.5 mV | -19.4 mV |
| up cascode, 0.39 V | 62.7 mV | -57.8 mV | 152.8 mV |
| up cascode, 0.45 V | 3.5 mV | -147.8 mV | 93.8 mV |
| dn mirror leg, 0.25 V | -20.3 mV | -19.9 mV | -22.5 mV |
| dn cascode, 0.25 V | 36.5 mV | -43.7 mV | 90.4 mV |

These come from `signoff sim signoff/onefold.toml pump` of this branch at each corner (schematic). At ss the up cascode leaves saturation above about 0.33 V and the dn cascode at the bottom of the window, and the untrimmed mismatch with no offsets rises from 0.04 % at tt to 0.71 % at ss. The paper's window is 75.76 % of its supply, and ours (0.25 to 0.45 V) is 29 %.

**OTA gain.** Our first estimate for a five-transistor OTA at 0.7 V with short devices was a gain of 5 to 8, against 30 at 350 nm. With one OTA a side against a fixed drain reference, that gain left the legs 3.7 % apart with no mismatch (`doc/failures/pump-single-ota-leg-error.md`). The built pump therefore regulates both mirrors of a pair, reference and output, with identical OTAs to one shared drain reference, so the OTAs' systematic offsets cancel. Its OTA input and load devices are 1 µm long, which raises the gain well above that estimate.

| OTA gain, gm/(gds of input + gds of load) | tt | ss | ff |
|---|---|---|---|
| PMOS cascode OTAs (NMOS input) | 30.4 to 30.7 | 15.8 to 16.4 | 39.1 to 39.2 |
| NMOS cascode OTAs (PMOS input) | 24.1 to 24.6 | 10.9 to 12.4 | 33.4 to 33.6 |

The gains were computed from the operating point of the pump bench's nominal deck (up and dn on, vctrl at 0.25, 0.35 and 0.45 V), one `.op` a point outside the benches, schematic. Where the cascode leaves saturation at ss, its OTA gain no longer multiplies a high output resistance, and the regulation is weakest at the top of the window. The pump misses its rows in the same region at the ss_fast_passives crossing. Each OTA output carries 100 fF of compensation because the regulation loops rang without it (`doc/failures/pump-cascode-ringing.md`).

**Fin-quantised sizing.** Widths come in whole fins and a drawn gate has one length, and ratios are therefore set by counting identical unit legs. Each side has five unit legs (PMOS 200 fins, NMOS 400 fins, both 2 µm long), two always on and three switched by the icp code. The reference and feed branches use four of the same legs. A leg's threshold offset is 0.21 mV (PMOS) or 0.15 mV (NMOS) at one sigma, and larger legs were refused because they load the gate lines and slow the start-up (`doc/failures/pump-slow-settling.md`). The cascodes are 120-fin slvt devices at 40 nm for a low saturation voltage, and the switches 48 fins at 20 nm.

| Pump figure | tt | ss | ff | Limit |
|---|---|---|---|---|
| Mismatch, worst of 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) |
| Mismatch, no offsets | 0.04 % | 0.71 % | 0.02 % | |
| I_CP at code 2, vctrl 0.35 V | 39.9 µA | 43.7 µA | 39.8 µA | |

These are also from the pump runs of this branch named above. The published regulated pump reached 0.22 % in simulation and 0.31 % measured, with no threshold mismatch in the simulation.

## Long devices at a fixed gate length

The schematic draws some devices longer than the minimum 20 nm: the pump's 2 µm legs, 1 µm OTA devices, 500 nm OTA tails and 100 to 200 nm follower devices, the trim units at 400 nm, the vmon comparators at 100 to 400 nm, the bias devices at 200 nm with a 4 µm start-up pull-up, and 40 nm keepers, delay cells and ring stages. On a FinFET process the gate length is fixed, and each of these would be built as a series stack of minimum-length gates on one diffusion, l / 20 nm gates long (100 gates for a pump leg, 20 for a trim unit).

The mismatch model credits a long device as such a stack. A device of nfin fins and length l gets a threshold offset with sigma = vt_sigma_fin / sqrt(nfin · l / 20 nm). For a stack of k minimum gates the offsets of the k gates average as 1/sqrt(k), which gives the same sigma with k = l / 20 nm. Note that the schematic simulates each stack as one long device of the model. The current and output conductance of a real stack of short gates have not been checked, and no stack has been drawn or extracted.

## Mismatch model

Mismatch is a threshold offset on each device (the BSIM-CMG parameter delvtrand), drawn from a normal distribution with sigma = vt_sigma_fin / sqrt(nfin · l / 20 nm). vt_sigma_fin is 30 mV at all three corners, set by the corner's header. One fin at 20 nm has a sigma of 30 mV, and a pump leg 0.15 to 0.21 mV.

- The pump bench draws an offset for every device of the pump and the bias, with fixed seeds 1 to 30, and reports the worst mismatch over the 30 samples.
- The offset bench draws offsets with 30 fixed seeds (1 to 30) on the mux, PFD and refbuf paths and the pump, and the model's offset equation gives each seed's injected-cycle error.

No other bench in this tree applies mismatch.

## Results

Every figure in the tables of this section comes from one `signoff run signoff/onefold.toml` of commit b70a26e in a clean clone (`.ci/run`, SIGNOFF OPEN, every missed row listed in `signoff/pending`), except where a row names another run. The column "From" says whether a figure comes from the schematic (hand-written SPICE on the ASAP7 models in ngspice) or from the model, and which bench made it. No figure comes from an extracted layout. Margin is the distance from the figure to the nearer end of the limit at the worst corner, negative where the limit is missed.

The loop rows come from the loop bench, the whole transistor loop at N = 16, in two runs at a 2.5 ps step (100 points a ring cycle). The settling run (loop_settle) is launched by restart with the ring about 29 ps late (30 ps aimed, inside the measured capture curve of the model note), and it runs 21, 21 and 16 injections at tt, ss and ff. At tt and ss it hands over vctrl moved by the change still to come, from the steady ratio of its last errors. The ten-cycle run (loop_ten) continues from its node voltages for ten reference periods and gives the lock, jitter, duty and power figures; its last five injections drift by at most 0.2 ps. Both runs and the tuning ramp take the same step, so the ring's period does not change at the handover. At ff the reference source has a corner every 2.5 ps from 50 ps before each edge to 100 ps after it, because without them the reference buffer stops the run near an edge at this step. The same bench runs the model from the same codes and start vctrl, with parameters from its own block runs at the corner and a quartic fit of its own tuning ramp.

The capture rows come from the capture runs that the model bench makes for its own parameters at N = 12, 16 and 20. It prints them as soon as those runs finish, so that a later failure in the bench cannot hide them. The capture bench that made them before is gone.

| Figure | tt | ss | ff | Limit | Margin | From |
|---|---|---|---|---|---|---|
| Phase error at the first injection | 27.3 ps | 26.4 ps | 28.8 ps | 25 to 50 ps | 1.4 ps (ss) | schematic, loop (loop_settle) |
| Largest error, last 8 injections | 7.13 ps | 5.37 ps | 6.99 ps | at most 10 ps | 2.87 ps (tt) | schematic, loop (loop_ten) |
| Fabric cycles per reference period | 16 | 16 | 16 | 16 | met | schematic, loop (both runs) |
| vctrl in lock | 0.379 V | 0.388 V | 0.373 V | 0.25 to 0.45 V | 62 mV (ss) | schematic, loop (loop_ten) |
| Deterministic jitter of the injected cycle | 1.64 ps | 1.33 ps | 2.55 ps | at most 4 ps | 1.45 ps (ff) | schematic, loop (loop_ten) |
| PFD gated-node skew in lock | 3.31 ps | 0.66 ps | 3.84 ps | at most 1 ps | -2.84 ps (ff) | schematic, loop (loop_ten) |
| Supply power at 4 GHz | 0.49 mW | 0.44 mW | 0.60 mW | at most 7 mW (tt) | 6.51 mW (tt) | schematic, loop (loop_ten) |
| Duty cycle at the spine (stretch) | 50.4 % | 51.3 % | 49.6 % | 45 to 55 % | 3.7 % (ss) | schematic, loop (loop_ten) |
| Model against transistors, normalised step response, 20 injections | 5.7 % | 3.9 % | 4.9 % | at most 20 % | 14.3 % (tt) | model and schematic, loop |
| Loop bandwidth (-3 dB), N = 16 | 10.4 MHz | 7.1 MHz | 14.1 MHz | 4 to 12 MHz (tt) | 1.6 MHz (tt) | model on schematic block runs, bandwidth |
| Loop bandwidth (-3 dB), largest over N = 12, 16, 20 | 10.9 MHz | 7.9 MHz | 14.9 MHz | at most 25 MHz | 10.1 MHz (ff) | model on schematic block runs, bandwidth |
| Random jitter, 100 kHz to 125 MHz (estimate) | 0.81 ps | 1.16 ps | 0.60 ps | at most 5 ps (stretch 1 ps) | 3.84 ps (ss) | model, model bench |
| Divide ratios locked from reset, band search included | 3 of 3 | 3 of 3 | 3 of 3 | 3 | met | model with the RTL, model bench |
| Reset to lock flag, worst of N = 12, 16, 20 | 1.57 µs | 1.75 µs | 1.57 µs | at most 4 µs | 2.25 µs (ss) | model with the RTL, model bench |
| Band table against the whole core's tuning ramp | 0.30 band | 0.27 band | 0.41 band | at most 0.1 band | -0.31 band (ff) | schematic band run and whole-core ramp, model bench |
| Share of a reference move reaching the injected edge, ±T/8, worst of N = 12, 16, 20 | 1.036 | 1.025 | 1.041 | at least 0.98 | 0.045 (ss, N = 20) | schematic capture runs, model bench |
| Capture steps' reach, early / late end, worst of N | -0.138 / 0.141 T | -0.146 / 0.141 T | -0.138 / 0.141 T | at most -0.125 / at least 0.125 T | 0.013 T (tt, early) | schematic capture runs, model bench |
| Lock drops over the 20 ms ramp, -40 to 125 °C and back | 0 | 0 | 0 | 0 | met | model with the RTL, ramp |
| Trim moves made by drift tracking in that ramp | 19 | 17 | 18 | at least 1 | 16 (ss) | model with the RTL, ramp |
| Smaller half of the trim range less the ring drift | 5.1 % | 5.5 % | 4.4 % | at least 0 | 4.4 % (ff) | model, ramp |
| Injected-cycle error across a trim move, worst | 1.99 ps | 1.01 ps | 3.10 ps | at most 4 ps | 0.90 ps (ff) | model with the RTL and the model alone, ramp |
| Logic bench cases failed, of 13 | 0 | | | 0 | met | RTL with the model, logic (tt parameters) |
| Outputs unknown after reset | 0 | | | 0 | met | RTL, logic |
| vmon thresholds, vhi and vlo | 0.410 / 0.290 V | 0.388 / 0.275 V | 0.431 / 0.305 V | 0.25 to 0.45 V | 19 mV (ff, vhi) | schematic, vmon |
| Pump mismatch, 30 seeds, 0.25 to 0.45 V | 1.10 % | 1.61 % | 1.52 % | at most 2 % (stretch 1 %) | 0.39 % (ss) | schematic, pump |
| Adjacent band overlap | 51.9 % | 43.0 % | 49.6 % | at least 20 % | 23.0 % (ss) | schematic, dline |
| Lowest band frequency | 1.31 GHz | 0.80 GHz | 2.19 GHz | at most 3.0 GHz | 0.81 GHz (ff) | schematic, dline |
| Highest band frequency | 7.48 GHz | 5.38 GHz | 10.44 GHz | at least 5.0 GHz | 0.38 GHz (ss) | schematic, dline |
| Slewed move, 10 to 90 % of the period change | 482 periods | 799 periods | 289 periods | at least 250 reference periods | 39 periods (ff) | schematic, dline |
| Largest period change in one reference period during a move | 0.0043 % | 0.0023 % | 0.0081 % | at most 0.25 % | 0.242 % (ff) | schematic, dline |
| sel rise from the ring edge, N = 16, 4 GHz | -0.293 T | -0.258 T | -0.313 T | -0.375 to -0.125 T | 0.062 T (ff) | schematic, counter |
| sel fall from the ring edge, N = 16, 4 GHz | 0.247 T | 0.298 T | 0.214 T | 0.125 to 0.375 T | 0.077 T (ss) | schematic, counter |
| Reference buffer skew | 0.001 ps | 0.001 ps | 0.002 ps | within 0.5 ps | 0.498 ps (ff) | schematic, refbuf |
| PFD reset pulse | 25.3 ps | 34.5 ps | 17.8 ps | 20 to 30 ps | -4.5 ps (ss) | schematic, pfd |
| Late reference charge, share of a window | 0.73 | 0.84 | 0.75 | at most 1 | 0.16 (ss) | schematic, pfd_late |
| Pump overlap offset at 0.275 V | 0.16 ps | 0.65 ps | 0.13 ps | within 1 ps | 0.35 ps (ss) | schematic, pump_overlap |
| Pump settling after power-down | 68 ns | 74 ns | 62 ns | at most 200 ns | 126 ns (ss) | schematic, pump_settle |
| Output edge at 50 fF | 11.9 ps | 18.2 ps | 8.1 ps | at most 20 ps | 1.8 ps (ss) | schematic, outbuf |

The random jitter meets its stretch goal at tt and ff but not at ss (1.16 ps), and the pump mismatch misses its 1 % stretch goal at all three corners. Stretch rows gate nothing.

The following figures carry no limit of their own.

| Figure | tt | ss | ff | From |
|---|---|---|---|---|
| Random jitter by source: ring, reference path, pump and bias, output buffer (estimate) | 0.77 / 0.21 / 0.11 / 0.042 ps | 1.08 / 0.40 / 0.08 / 0.064 ps | 0.56 / 0.12 / 0.15 / 0.028 ps | model, model bench |
| Ring drift at fixed codes over the ramp | 18.0 % | 14.9 % | 20.6 % | model, ramp |
| Each half of the trim range in the ramp, up and down | 23.0 / 81.6 % | 20.4 / 63.2 % | 25.1 / 98.7 % | model, ramp |
| Trim unit step at mid trim, 4 GHz | 1.89 % | 1.58 % | 2.12 % | schematic, dline |
| Trim range from mid, up and down | 18.5 / 83.0 % | 15.9 / 63.4 % | 20.5 / 100.2 % | schematic, dline |

### Loop dynamics

The injection resets the phase every reference period, so the loop is first order and sampled. A phase error decays by (1 − β) an injection, with β = N·|dT/dvctrl|·(dQ/de)/C, and the -3 dB bandwidth is the frequency at which β/(z − 1 + β) falls to 1/√2. The bandwidth bench takes each term from short block runs at the corner and β from the model's own step response at the steepest period slope inside vmon's tracking band (model on schematic block runs, see the model note). The loop capacitor is 0.85 pF.

| N | tt | ss | ff |
|---|---|---|---|
| 12 (3.0 GHz) | β 0.239, 10.9 MHz | β 0.181, 7.9 MHz | β 0.310, 14.9 MHz |
| 16 (4.0 GHz) | β 0.228, 10.4 MHz | β 0.163, 7.1 MHz | β 0.295, 14.1 MHz |
| 20 (5.0 GHz) | β 0.211, 9.5 MHz | β 0.137, 5.9 MHz | β 0.280, 13.2 MHz |

The limits are at most 25 MHz for the largest over N at every corner and 4 to 12 MHz at N = 16 and tt, so the margins are 10.1 MHz (ff) and 1.6 MHz (tt). These come from the bandwidth bench in the clean-clone run of b70a26e, and `signoff sim` of the same bench on c5f669d gave the same figures.

β follows I_CP/C. The constant-gm bias sets I_CP by temperature over R, while C follows cscale, so fast passives raise I_CP and lower C at once, and β rises with both. At the crossings (`make crossings`, the same bench) the largest bandwidth over N is:

| Crossing | N = 12 / 16 / 20 | Largest |
|---|---|---|
| ss_cold | 5.4 / 4.9 / 4.5 MHz | 5.4 MHz |
| ff_hot_low | 23.2 / 20.6 / 18.3 MHz | 23.2 MHz |
| ss_fast_passives | 23.0 / 21.7 / 18.0 MHz | 23.0 MHz |
| ff_slow_passives | 5.3 / 5.1 / 4.7 MHz | 5.3 MHz |

Every crossing is inside 25 MHz, but the spread over the specification's ranges is 4.5 to 23.2 MHz. A pump current drawn from a reference that follows C would narrow it and is not built.

The transistor loop at N = 16 shows its own β in the loop bench's settling run (beta_transistor, the median ratio of successive errors about the settled error), beside the model's from the same start (beta_model). The clean-clone run of b70a26e gave:

| Corner | beta_transistor | beta_model |
|---|---|---|
| tt | 0.151 | 0.184 |
| ss | 0.131 | 0.142 |
| ff | 0.257 | 0.271 |

Both sit below the bandwidth bench's β at N = 16, because the loop settles at its own vctrl and not at the steepest slope of the tracking band, and the transistor loop's β is the lower of the two by 5 to 18 %. The bandwidth row is held on the steepest slope, so the transistor loop's own bandwidth lies inside the figures above.

### Offset

| Figure | tt | ss | ff | Limit | From |
|---|---|---|---|---|---|
| Injected-cycle error, worst of 30 seeds and the nominal blocks | 5.67 ps | 6.76 ps | 4.85 ps | at most 4 ps | schematic block runs in the model, offset (clean-clone run of b70a26e) |

The offset row is missed at every corner. The PFD's two- to four-fin devices spread the injected cycle by 1.8 to 2.3 ps (one sigma), against 0.3 to 0.6 ps for the mux, refbuf and pump. A matched PFD met the row at every corner (3.80, 3.26 and 3.22 ps) but no longer counted a reference already high when its gates open, so it was not taken, and the row stands open (see the note on PFD mismatch).

### Open rows

The rows below stand in `signoff/pending` with their best figures.

- The PFD reset pulse (`pfd_reset`) is 34.5 ps at ss and 17.8 ps at ff against 20 to 30 ps. A gate delay moves by 1.9 to 1 between those corners, and the budget allows 1.5 to 1.
- The PFD's gated nodes (`pfd_gated_skew_loop`) settle 3.31, 0.66 and 3.84 ps apart in lock at tt, ss and ff against 1 ps (clean-clone run of b70a26e), because the ring node's rising edge is slow (`doc/failures/ring-edge-rate.md`).
- At the ss_fast_passives crossing (`crossings`) the pump misses its mismatch (4.80 %) and overlap (-1.68 ps) rows, and the PFD reset pulse misses at ss_cold and ss_fast_passives.
- The clean-clone run of 0eefdc7 took 465 CPU minutes against 200 (`run_time`, `characterise_run_time`, and `doc/run-time.md`).
- The band table misses the whole core's tuning ramp by 0.27 to 0.41 band against 0.1 (`band_fit`).
- The worst of 30 mismatch seeds misses the injected-cycle limit at every corner (`offset_worst`).

## Power by block

The power by block comes from the ten-cycle run of the loop bench (`loop_ten`, ten reference periods in lock at 4 GHz, N = 16, 2.5 ps step), averaged over its last eight reference periods. In that run each instance of the core is fed from the bench's supply through a 0 V source of its own, in a copy of the core written beside the deck, and the product netlist is unchanged. The bench checks that the blocks add up to the whole supply's power within 1 %. The figures come from the loop bench at tt in the clean-clone run of b70a26e (schematic).

| Block | Power | Share |
|---|---|---|
| pump | 184.9 µW | 37.4 % |
| outbuf, with the 50 fF spine | 156.6 µW | 31.7 % |
| dline | 76.2 µW | 15.4 % |
| counter | 24.5 µW | 5.0 % |
| bias | 17.0 µW | 3.4 % |
| mux | 13.1 µW | 2.6 % |
| vmon | 11.7 µW | 2.4 % |
| pfd | 5.6 µW | 1.1 % |
| refbuf | 3.5 µW | 0.7 % |
| refmon | 0.9 µW | 0.2 % |
| trimdrv | below 1 nW | |
| lf | below 1 nW | |
| Sum of the blocks | 494.1 µW | |
| Whole supply (power_mw) | 494.1 µW | against 7 mW |

The pump's 264 µA flows whether or not it is charging vctrl. Between pulses the switches steer I_CP into the dump node, and the reference and feed branches, the four OTAs and the dump follower with its 60 µA tail are biased all the time. The output buffer's figure includes the spine load, whose C·V²·f alone is 98 µW at 4 GHz. The trim drive and the loop filter carry no current in lock apart from leakage. The logic is not in this figure, and its power at 250 MHz comes from the flow (see Logic layout).

## Logic layout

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

These figures come from the routed layout of the logic in one `signoff sim signoff/onefold.toml flow` of commit 4a99d27, which took 11.4 CPU minutes (7.9 minutes of wall time) with the flow on two cores, on a machine loaded by other runs. The clean-clone run of 1e45eee gave the same slack, violations and power, in 11.4 CPU minutes. The same bench took 13.5 CPU minutes there with the earlier floorplan (45 % utilisation, density 0.65, no padding), against 10.3 in the clean-clone run. The floorplan is sized for 35 % utilisation (42 % after repair) at a placement density of 0.50, and the cells are padded apart by three sites a side in global placement and two in detailed placement, because that cuts pin access to a third. Detailed routing still takes about 6 CPU minutes, because its first two iterations each cost over 2 minutes at any floorplan we tried (`doc/failures/flow-run-time.md`). The power is the flow's own report with its default switching activity, and it counts ref_lost as a running clock. Every one of the 218 flip-flops is DFFASRHQNx1, the kit's only flop with an asynchronous control, so each takes a tie cell on the set or reset that it does not use.

![Routed logic, power nets hidden](plots/logic_layout.png)

The routed-logic picture is drawn from the final layout by `flow/layout_image.tcl`.

## Doubled wire loads

No analog block is drawn on ASAP7, so the delay line and the mux, the blocks most sensitive to parasitics, are rerun with every wire load doubled (`wire` = 0.3 fF on their nets, every other block as it is). `dline2x` is the delay-line bench with that load, `loop2x` the whole transistor loop, which finds its band and starts at its lock voltage, and `capture2x` the capture run at the band that `loop2x` locks on. The table gives each margin with the nominal and the doubled load, from the same clean-clone run.

| Margin | Limit | tt, wire / 2 × wire | ss, wire / 2 × wire | ff, wire / 2 × wire | Runs |
|---|---|---|---|---|---|
| Band overlap | at least 20 % | 31.9 / 14.0 % | 23.0 / 4.0 % | 29.5 / 14.4 % | dline, dline2x |
| Lowest band frequency | at most 3.0 GHz | 1.69 / 1.74 GHz | 2.20 / 2.23 GHz | 0.81 / 0.88 GHz | dline, dline2x |
| Highest band frequency | at least 5.0 GHz | 2.48 / 2.23 GHz | 0.38 / 0.14 GHz | 5.44 / 5.18 GHz | dline, dline2x |
| Deterministic jitter | at most 4 ps | 3.30 / 3.65 ps | 2.86 / 2.35 ps | 2.30 / 2.84 ps | loop_ten of loop and loop2x |
| Settled error | at most 10 ps | 3.59 / 3.59 ps | 4.18 / 4.28 ps | 3.61 / 4.00 ps | loop_ten of loop and loop2x |
| vctrl at lock | 0.25 to 0.45 V | 86 / 69 mV | 87 / 63 mV | 88 / 99 mV | loop_ten of loop and loop2x |
| Worst capture share, ±T/8 | at least 0.98 | 0.065 / 0.063 | 0.008 / -0.464 | 0.060 / 0.063 | capture, capture2x |

The doubled load slows the ring by 3 to 5 % and costs band overlap and top frequency, most at ss, but the delay-line and loop margins all stay positive. The capture share at ss is the exception. A ring late by 0.125 to 0.15 T gets its reference 10 to 17 ps after sel rises, inside the mux's handover, and with the doubled load the share over that step falls to 0.52. The trim step (1.87 to 2.11 %) and trim range up from mid (15.7 to 20.4 %) move by at most 0.2 % of the period. The period's sensitivity to vctrl is 0.803 / 0.795, 0.689 / 0.675 and 0.848 / 0.844 per volt at tt, ss and ff with the nominal and doubled load (dline and dline2x, clean-clone run of 1e45eee). In that run, with the loops at one 2.5 ps step, the ten-cycle runs of loop and loop2x gave a deterministic jitter of 0.85 / 0.23, 1.03 / 1.58 and 1.83 / 1.48 ps, a settled error of 6.52 / 6.26, 5.80 / 5.66 and 6.30 / 6.12 ps and vctrl at lock of 0.365 / 0.382, 0.364 / 0.388 and 0.363 / 0.352 V.

## Crossings

The corners move process, supply, temperature and passives together. Each block's shortest bench was also run once, outside CI, at four crossings of those ranges (`make crossings`, `doc/crossings.md`): ss_cold, ff_hot_low, ss_fast_passives and ff_slow_passives. The loop, model and ramp benches were not run there. `make crossings` also runs the bandwidth bench at the four crossings, and builds its table from the sign-off's own verdicts (the spec table and the values of each `signoff sim` run). The crossing figures below are schematic, from the runs recorded in `doc/crossings.md`, and the corner figures from the clean-clone run. The constant-gm bias sets I_CP by 1/R and by temperature. The two crossings with low passives at 125 °C raise I_CP to 66 to 68 µA and the two with high passives at -40 °C lower it to 25 µA.

| Margin | Limit | Worst corner | Worst crossing |
|---|---|---|---|
| Pump mismatch, 30 seeds | at most 2 % | 0.39 % (ss) | -2.80 % (ss_fast_passives) |
| Pump overlap offset at 0.39 V | within 1 ps | | -0.68 ps (ss_fast_passives) |
| Pump overlap offset at 0.275 V | within 1 ps | 0.35 ps (ss) | 0.36 ps (ss_fast_passives) |
| Pump settling | at most 200 ns | 126 ns (ss) | 105 ns (ss_cold) |
| PFD reset pulse | 20 to 30 ps | -4.4 ps (ss) | -2.2 ps (ss_cold) |
| Late reference charge | at most 1 | 0.15 (ss) | 0.18 (ff_slow_passives) |
| Output edge at 50 fF | at most 20 ps | 1.8 ps (ss) | 1.8 ps (ss_fast_passives) |
| sel rise, N = 16, 4 GHz | -0.375 to -0.125 T | 0.085 T (ff) | 0.086 T (ff_slow_passives) |
| sel fall, N = 16, 4 GHz | 0.125 to 0.375 T | 0.075 T (ss) | 0.082 T (ss_fast_passives) |
| vmon thresholds | 0.25 to 0.45 V | 18 mV (ff) | 19 mV (ff_slow_passives) |
| Capture share | at least 0.98 | 0.008 (ss) | 0.05 (ss_cold) |
| Band overlap | at least 20 % | 23.0 % (ss) | 22.8 % (ff_slow_passives) |
| Lowest band frequency | at most 3.0 GHz | 0.81 GHz (ff) | 1.31 GHz (ff_slow_passives) |
| Highest band frequency | at least 5.0 GHz | 0.38 GHz (ss) | 0.60 GHz (ss_fast_passives) |
| Largest period change during a trim move | at most 0.25 % | 0.242 % (ff) | 0.245 % (ff_hot_low) |

Only the pump at ss_fast_passives moves well past its worst corner. I_CP rises to 68 µA there while the drop across its drain reference stays near its ss value, so the up stack runs out of headroom at high vctrl. The PFD reset pulse misses at ss_cold and ss_fast_passives for the same reason as at ss. Both stand in `signoff/pending`, and the pump's sizing study is in `doc/failures/pump-fast-passives.md`. The pump's drift after settling (0.194 % against 0.2 % at ff_slow_passives) is met with little margin.

The pfd_late and delay-line benches stalled at three crossings. They now rerun a stalled run at a smaller step (or, for pfd_late's switching run, from the settled node voltages) and meet their rows there.

## Planted faults

Four slips that a designer could make are planted by `signoff run` in a copy of the project, each as a patch in `tests/faults/` that says so in its first lines, and each must make a row fail that passes without it.

| Fault | Slip | Row that fails |
|---|---|---|
| loop_capacitor_prefix | loop capacitor written 0.85n for 0.85p (`spice/lf.sp`) | loop_bandwidth_typical (bandwidth bench) |
| sink_leg_fins | one sink leg of the pump with 200 fins for 400 (`spice/pump.sp`) | pump_mismatch (pump bench) |
| lol_clear_any_write | LOL cleared by any write to its register (`rtl/registers.sv`) | logic_bench (logic bench) |
| flow_no_derate | the derate left out of the flow's constraints (`flow/constraint.sdc`) | flow_derate (flow bench) |

The model fault is aimed at the N = 16 bandwidth row at tt, so the faults stage reruns only the bandwidth bench at tt for it. Its β comes from the model's own step response on parameters that the bandwidth bench builds with the model bench's code, so the fault still moves a model row. Before, the fault was aimed at modes_lock and reran the whole model bench at three corners. With that aim the faults check passed 4 of 4 in the clean-clone runs of 1e45eee (956 s) and 058d3d8 (1,786 s). Aimed at the bandwidth row, it passed 4 of 4 in the clean-clone run of b70a26e in 287 s, with 11.6 CPU minutes in the four faults' benches (the flow fault 6.8, the model fault 2.3, the pump fault 1.8, the logic fault 0.8). A coarse-bank capacitor of the wrong weight was tried as the model fault first, but the model then sampled the bands at four codes and did not see it (see `doc/model.md`), so the delay-line bench's overlap row is its only guard.

The planted fault `tests/faults/flow_no_derate.patch` leaves the derate out of the constraints. Applied to a copy of the tree and run by hand, the flow bench printed derate_pct = 0 and missed the flow_derate row, while every slack row was still met. A `signoff sim` of the flow bench on a copy of the `flowtime` tree with the fault applied gave the same (9.5 CPU minutes).

## Release

`signoff run --release` refuses `--only` and runs every check. A whole release run of a148e25 (before refmon and the offset bench were merged) was made at low priority beside a clean-clone run. It ended SIGNOFF FAIL on its spec check, with the open rows pfd_gated_skew_loop and capture_share_wire2x printed as failures. The counter deck at ff and the pfd deck at tt timed out, because the run beside it left them no CPU, so their rows (pfd_reset among them) gave no value. Its faults check passed 4 of 4. No release can be cut while rows stand open in `signoff/pending`.

## Random jitter (estimate)

ngspice has no periodic noise analysis and its devices are silent in a transient. The random jitter is therefore an estimate and is labelled so. The model bench makes it at every corner from five runs.

- The ring's impulse sensitivity comes from 20 small charge kicks (0.2 fC) in one free-running transient, placed before and after each crossing of each stage node.
- `.noise` at the ten crossing instants of a clean cycle, with the stage nodes held, gives the ring's device noise. The reference path, the output buffer, and the pump and bias get `.noise` at their own switching points.
- The model passes each source through the DLL's transfer. Ring noise is cleared at each injection, the reference path's error is held for N edges, the pump's noise goes through the first-order loop, and the buffer's noise adds to each edge. It integrates from 100 kHz to 125 MHz.

The ring dominates (0.77 ps of 0.81 ps at tt, model bench, clean-clone run of b70a26e) because its error builds up over 16 cycles between injections. `doc/model.md` gives the equations and what the estimate leaves out.

![Phase noise by source at tt (estimate)](plots/phase_noise_tt.png)

## Plots

The lock plot shows the transistor loop's phase error from restart at tt beside the model's, and the tuning plot the coarse bands at tt. `doc/plots.py --whole` draws both from the dline, loop and model runs of a whole sign-off run at tt.

![Lock from restart at tt, transistors and model](plots/lock_tt.png)

![Coarse bands at tt](plots/tuning_tt.png)

## Source tree

| Folder | Contents |
|---|---|
| `spice/` | one block a file, and `onefold_core.sp`, which wires them |
| `rtl/` | the control logic, one module a file, and `files.f` |
| `flow/` | the ORFS configuration, constraints and run script of the logic, and the scripts for its corner timing and picture |
| `model/` | the loop model, its parameter table and the block characterisation |
| `benches/` | ngspice decks and the scripts of the command benches, with `runner.py` (the one ngspice runner) and `measure.py` for raw files; `behavioural/` holds the development loop of B-sources and XSPICE |
| `tests/` | pytest cases, the logic testbenches in `logic/`, and the decks and parameter sets they read in `cases/` |
| `signoff/` | `onefold.toml`, the copy of the locked limits, and `pending` |
| `doc/` | this datasheet, the model and run-time notes, the design review, the crossings, failure notes and plots |
