# Loop model

The model follows the loop one reference period at a time. It keeps the time of the next counted ring edge (the Nth edge, which the sel window frames) and vctrl, and turns every counted edge into one injection by the rules below. Every parameter comes from a `Params` table measured at one corner. `model/ring.py` holds the ring period and `model/loop.py` the loop.

The benches build that table from block runs that each makes itself at the corner, and print every parameter with its run. In the model, ramp and logic benches cocotb drives the RTL (on Icarus, and on Verilator for the 20 ms ramp) and steps the model between the logic's events, so lock time, lock at every N and the ramp include the real logic.

## Ring period

The period T(coarse, trim, vctrl, temperature) is read from the band table:

- In vctrl it is piecewise linear between the sampled points. Beyond either end the end segment is extended by 10 % of the sampled span, and the period is held flat past that, because the straight extension soon reaches zero.
- Between sampled coarse codes it is linear in the code.
- The table holds codes 4k and 4k + 3 and every code near the three modes' bands, so a hole or a fold between two other neighbouring codes is invisible to the model. The delay-line bench's overlap row is the only guard against it. A capacitor of bit 1 given bit 2's value opened a hole between codes 1 and 2 at tt (overlap 4.5 % in the delay-line bench) while the model still locked every N.
- In temperature it is linear between the sampled curves. A table with one temperature has no temperature dependence, and with more than one a temperature outside them is an error.
- The trim ratio, interpolated at the trim code (the number of units on), multiplies the result.

A coarse or trim code outside the sampled codes is an error, never a clamp.

### How the bands are taken

The band run is one transient of the mux and the delay line at trim mid for each temperature, in which vctrl and the coarse code step from one segment to the next. The ring node and tap carry the loads that the whole core hangs on them: the output buffer into its 50 fF spine, the PFD's ring gate with its latch input, and the counter's clock and tap buffers, each copied with the fins of the block's own gates. The period of a segment is read from the rising or falling crossings at vdd/2 after the ring has settled.

- Codes 0, 8, 16, 32 and 63 are swept over seven vctrl points from 0.2 to 0.5 V, which are 0.0375 V apart in the lock range.
- Codes 4k and 4k + 3, and every code within two of the pilot's guess for the 3, 4 and 5 GHz bands, are taken at 0.35 V alone. Each of these rows is given the shape in vctrl (the period over its value at 0.35 V) of the full curves, interpolated in code.

The bank is not exactly binary. Bit 0 steps the period by 8.2 to 8.6 ps at tt, less than the mean step of 9 ps, and a carry into bit 3 steps it by only 5 to 8 ps. A sweep of all 64 codes at 0.35 V (tt, schematic ring with the loads as they were before) puts the line through every eighth code up to 0.48 of a band off (code 7), and the line through codes 4k and 4k + 3 within 0.08 of a band of every code. One band is the period step of one coarse code at that code.

### Band table against the whole core

The model bench runs the loop bench's tuning ramp (the whole core on transistors, vctrl swept from 0.25 to 0.45 V in 4 ns with the pump off) at the code that the band table picks for 4 GHz. It compares the table's period with every ramp cycle whose vctrl lies in the lock range of 0.28 to 0.42 V. The row `band_fit` holds the largest miss below a tenth of a band. A miss of that size moves the model's lock voltage by at most a tenth of the vctrl span of one code.

With the earlier table (codes 0, 8, 32 and 63, five vctrl points) the table at coarse 13 and 0.35 V was 1.13 % fast against the whole core at tt (249.98 against 252.83 ps, from the signoff sim runs of the model and loop benches at tt before the change, schematic). The gap had two parts of equal size:

| Source | Share at coarse 13, 0.35 V, tt |
|---|---|
| tap gate copy with two fins against the counter's four | 0.54 % fast |
| line between codes 8 and 32 | 0.59 % fast |
| vctrl points (0.35 V is one of them) | none |
| trim (units 0 to 15 on in both runs) | none |

Between vctrl points the five-point table added up to 0.18 % at 0.40 V, where the curve bends by 0.7 ns/V² at tt. We took these shares from ring runs at coarse 13 and tt with vctrl held at 0.30, 0.35 and 0.40 V (schematic). The whole core with the pump off gave 252.85 ps at 0.35 V. The ring with the counter's own fins in the copies gave 253.00 ps, within 0.06 %, and with whole instances of the counter and the PFD in place of the copies 252.86 ps, within 0.01 %, at three times the cost a point. We keep the copies and let the row catch a copy that falls behind its block.

The model bench gives the following with the table as now taken (signoff sim of the model bench at each corner, schematic band run and whole-core ramp). The mean is signed, positive where the table is slow.

| Corner | Temperature | Code | band_fit (band) | Mean (band) | Largest miss (%) | One band (ps) |
|---|---|---|---|---|---|---|
| tt | 25 °C | 13 | 0.033 | +0.022 | 0.12 | 8.7 |
| ss | 125 °C | 4 | 0.039 | +0.019 | 0.23 | 14.0 |
| ff | -40 °C | 30 | 0.046 | +0.023 | 0.10 | 5.1 |

The worst cycle lies at 0.41 V at every corner, between two vctrl points. The band run costs 102 to 217 CPU seconds at one temperature, against about 35 s before, and the model bench took 10.5 to 11.3 CPU minutes a corner with the tuning ramp. The ramp bench takes the table at -40, 25 and 125 °C and took 16.0, 19.2 and 16.8 CPU minutes at tt, ss and ff, of which the band runs were 7.0, 10.1 and 6.1. The row covers the 4 GHz band alone. Elsewhere the table's only check is the sweep of all codes at tt above.

## Trim moves

In drift tracking a trim move reaches the ring through its slew cell, so the model never applies it at once. Two tables describe a move (`model/trim.py`):

- the drive's gate voltage after a line step with the bypass open (`slew_time_s`, `slew_gate_v`), from a short run of one trimdrv cell
- the ring period along the gate of the unit that turns on next above mid trim (`trim_gate_v`, `trim_gate_ratio`), from one ring run with that gate held at nine voltages

Together they give the share p(t) of the move that the ring sees t reference periods after the line changed. A unit turned off follows the same wave mirrored, because the drive is a linear RC. While a move is under way the trim code seen by the ring tables is k + (k' − k)·p(t), stepped one reference period at a time, and the fast path waits until the move has finished. Every unit is equal, so one measured unit stands for every move, and the trim table's own slope sets the size of each.

The `ramp` bench gives the injected-cycle error across a move in two ways: the largest change over every move that drift tracking makes during the ramp, taken against the first period after the change, and the model alone played through moves next to mid trim and at both ends of the trim at -40 and 125 °C from each code's own lock voltage. A move whose starting code has no lock voltage inside the band table at that temperature is printed as such and left out. `trim_move_error_ps` is the larger of the two.

## Injection

We take e as the error at the ring node, that is the ring node crossing minus the reference crossing, positive when the ring is late. The sel window runs from `sel_rise_t`·T to `sel_fall_t`·T around each counted edge, the PFD's gates open `gate_open_s` after sel rises (two inverters, taken from the charge run), and the mux output follows the reference `handover_s` after sel rises. The rules are tried in this order:

| Rule | Condition | Next count starts at | PFD pulse |
|---|---|---|---|
| captured | a reference rising edge lies inside the window | reference edge + s(e) | e, or UP from the gates opening to the ring edge for a reference before the opening |
| passed | the ring edge comes before the handover | the ring edge | to the window edge (UP from the gates opening, or DN until sel falls) |
| late | reference high at the handover | the handover | UP from the gates opening to the ring edge |
| stalled | reference low at the handover | next reference rising edge | DN until that edge |

The shift s(e) comes from the capture run, which moves the reference across the ring edge and reads where the injected edge lands (`capture_error_t` and `capture_shift_t`, both in ring periods). It is zero at zero error and piecewise linear between the measured errors, with the end segments extended. A share of one gives s = 0, and a table without the curve takes s = (1 − capture)·e. In the capture bench's runs at tt, ss and ff (the whole run of the README) the share is 1.33 to 1.42 for a ring late by 13 to 30 ps and 2.0 to 2.1 from 30 to 35 ps late at tt and ff, but 0.99 there at ss, against 1.04 to 1.09 for a ring early. A late ring's reference edge arrives soon after sel rises, while the mux is still handing over, and the injected edge comes out early; at ss, where sel rises only 0.19 T before the ring edge, a ring late by more than about T/8 starts to be captured only in part. That is why the first injection from a large start error pulls the ring further than the later ones.

The model bench makes the capture runs at N = 12, 16 and 20 for its own parameters and prints the capture rows from them (capture_min and the reach rows at each N) as soon as they finish, so a later failure in the bench cannot hide them. The separate capture bench that made them before is gone. capture2x stays a bench of its own with doubled wire loads.

In the late case the mux follows the high reference. In the stalled case the mux holds the ring at the low reference, and because tap sits after the mux, sel cannot fall either, so the ring waits for the next rising edge. A passed edge leaves the error to add up as in a free-running ring. With the default handover of zero no edge passes, so an early ring beyond the window is always stalled. The next counted edge comes N·T after the start of the count, with T taken at the vctrl left by this injection.

An fb edge that falls before the reference edge of the period that produced it (a passed early edge, or a partial capture of an early ring) is reported at that reference edge, because the previous period has already been handed out.

The loop nulls the charge at the PFD, not the error at the mux. The charge curve is therefore shifted so that its zero falls at `pin_offset_s`, and the lock error on the ring node equals `pin_offset_s`. The shift is `pin_offset_s` minus the curve's own zero, so it is zero for a curve already measured against the ring node.

## Charge and vctrl

Each injection adds Q·I(icp)/I(2) to the loop capacitor, with Q interpolated in the charge curve and held at its end values outside it. A stalled pulse is not ended by sel, so its charge is at least the pump current times the stall. Leakage adds `leak_a`·T_ref each period. Both act only with en high. pd high removes the pump charge but not the leakage, preset holds vctrl at vdd/2, and vctrl is clamped to the rails. The comparators' kick on vctrl (`vmon_step_v`) is not modelled.

The flags come from the PFD's own input, which is the pulse of the table above minus the shift. early is set when it is negative, and outw when its distance from `outw_centre_s` exceeds `outw_window_s`. outw is also set for every passed or late injection and for a reference that rises before the gates open, because the PFD raises it whenever no reference edge reaches its open gates. A late ring's short UP pulse would otherwise read as inside the window while the ring drifts. They hold their value through periods without an injection. vhi and vlo compare vctrl at the end of the period with the thresholds.

## Free run, restart and fb

With inj_en low the ring runs at T and the count wraps every N periods. Every wrap gives an fb edge `fb_delay_s` after the edge that started the count, so in lock fb rises `fb_delay_s` after the reference edge, moved by s(e). restart holds the ring, and the counter keeps holding it until the reference falls after restart drops, so the reference rising edge after that launches it with the count at zero. That launch is the second reference edge after the restart edge. The first injection then comes in the period after the launch, so the launch period reports no error. While the ring is held, its node follows the inverted reference through the open mux. If en is high in a held period, the node's rising edge, half a ring period after the reference falls, sets DN and the next reference edge ends it. That pulse is charged at the pump current like a stalled ring's, and it sets early and outw.

## Fast path

`advance()` runs the same compiled kernel as `step()` and stops before the first period whose flags differ from the first period's, or whose single fb edge moves by more than 5 ps. Only a period with exactly one fb edge repeats. The 20 ms ramp (5 million periods) takes a few seconds, and the kernel takes about 5 s to compile in a fresh process.

## Comparison with the transistor loop

`model_error_pct` normalises both error sequences as (e(k) − e_settled)/(e(0) − e_settled) over the first 20 injections and returns the largest difference in percent. By default e_settled is the mean of the last eight errors, which must follow the first 20. Fewer injections, a missing injection or a start within 0.1 ps of the settled error is an error.

The loop bench gives the model the tuning curve of its own transistor ramp as a quartic fit on an 11-point vctrl grid. A quadratic fit left up to 0.2 ps a cycle between fit and curve inside the ramp (3 ps over a count of 16), enough to make the model's ring drift differently from the transistors' at the same vctrl; the quartic leaves about 5 fs rms.

The comparison holds only where the capture curve describes the first injections. The loop bench starts the ring 29 ps late (0.116 T). From the earlier start of 36 ps (0.146 T) the transistor ring is pulled well past the reference at the first injection and then drifts back more slowly than the model predicts, and the normalised gap was 29, 22 and 49 % at tt, ss and ff, even with the quartic fit and a capture curve measured out to 0.15 T (offline, on the loop runs of the clean-clone run of dbc7906). The model's static shift against error, read two ring cycles after each injection, does not follow that deep overshoot, so the model is not relied on for a ring late by more than about T/8 at an injection.

## Loop bandwidth

Near lock the loop is first order and sampled. Every injection resets the ring's phase to the reference, so the error e(k) of one injection sets the charge added to vctrl, and vctrl sets the next error:

e(k+1) − e_s = (1 − β)·(e(k) − e_s),  β = N·|dT/dvctrl|·(dQ/de)/C

Here T is the ring period, Q the net charge of PFD and pump per injection, C the capacitance on vctrl and e_s the settled error. The closed loop β·z⁻¹/(1 − (1 − β)·z⁻¹) falls to −3 dB at

f_3dB = (f_ref/2π)·acos[(1 + (1 − β)² − 2β²)/(2(1 − β))],

which gives 8.9, 22.2 and 28.8 MHz at β = 0.2, 0.42 and 0.5. Above β = 0.83 the loop is still above −3 dB at f_ref/2 and has no such frequency, and the bench fails. `model/bandwidth.py` holds these equations. The loop bench prints the β that its transistor settling run shows at N = 16 (beta_transistor) beside the model's (beta_model).

### The bandwidth bench

The `bandwidth` bench (`benches/bandwidth.py`) reads each term from short block runs at the corner, all schematic:

- `vmon_ramp` gives the thresholds vlo and vhi. Drift tracking can hold vctrl anywhere between them, so the bench takes the steepest slope of the period over that band.
- `pilot` guesses a coarse code for each N, and `codes` runs that code and two either side at the middle of the band. The lock code is the one whose period there is nearest T_ref/N, which puts its lock voltage nearest the middle. `sweep` runs each lock code at seven vctrl points from vlo to vhi, and a cubic fit gives the steepest dT/dvctrl. Both runs carry the whole core's loads on the ring, as the band runs do.
- `charge` is the model bench's charge circuit at the N = 16 lock code and voltage, with errors of −16 to 4 ps at the PFD pins in steps of 4 ps. dQ/de is the slope of the segment that holds the zero crossing, and the same curve serves N = 12 and 20. The errors are run in rising order, so each injection follows a nearby error, as in the loop's own step response. The memory of the last injection (about 3 % of its charge) then weighs on the slope as it does in the loop.
- `step` repeats the charge run with vctrl free, so that the loop filter, the pump's own output, vmon and the delay line's fine devices take the charge. C is the slope of the line through each injection's vctrl step against the held run's charge at the same error. The intercept takes the step common to every period (kicks and leakage).

The model then gives β from its own response. For each N it takes a parameter set with the sweep's curve, the charge curve and C, and a capture share of one, because the equation assumes a full reset. The band curve is moved by a constant so that the lock falls at the steepest vctrl, which changes no slope. The first injection is placed up to 2 ps from the lock error, inside the charge segment around it, and β is one less the steady ratio of successive errors about the settled error over 30 injections. The bench fails if it differs from the formula by more than 5 %.

### Results

We ran `signoff sim signoff/onefold.toml bandwidth` at each corner on commit c5f669d, with the loop capacitor at 0.85 pF (schematic block runs, combined in the model).

| Figure | tt | ss | ff |
|---|---|---|---|
| vlo to vhi | 0.290 to 0.410 V | 0.276 to 0.388 V | 0.305 to 0.432 V |
| Lock codes at N = 12 / 16 / 20 | 22 / 13 / 7 | 10 / 4 / 0 | 47 / 30 / 20 |
| Steepest slope at N = 12 / 16 / 20 | 300 / 215 / 160 ps/V | 280 / 190 / 128 ps/V | 314 / 225 / 170 ps/V |
| dQ/de at the zero crossing | 0.0568 fC/ps | 0.0553 fC/ps | 0.0564 fC/ps |
| C from the step run | 0.858 pF | 1.030 pF | 0.686 pF |
| β at N = 12 / 16 / 20 | 0.239 / 0.228 / 0.211 | 0.181 / 0.163 / 0.137 | 0.310 / 0.295 / 0.280 |
| Bandwidth at N = 12 / 16 / 20 | 10.9 / 10.4 / 9.5 MHz | 7.9 / 7.1 / 5.9 MHz | 14.9 / 14.1 / 13.2 MHz |
| CPU minutes, time points | 2.12, 42 708 | 2.06, 41 682 | 3.05, 49 354 |

The model's β and the formula's agree within 0.03 % at every corner and N. The largest bandwidth is at N = 12, whose ring has the steepest slope. The loads beyond the lf netlist add 1.1 to 1.3 % to C, of which the pump's own output takes 0.7 to 1.0 %. With the earlier 0.64 pF capacitor the bench gave 14.5 MHz at N = 16 and tt, above the typical row (see the note on the typical loop bandwidth).

β follows I_CP/C. The constant-gm bias sets I_CP by temperature over R, and the corners spread C by ±20 %, so β grows by a factor of 1.8 from ss to ff at N = 16. These β are larger than the one the random jitter estimate takes, because that estimate uses the slope at the 4 GHz lock voltage rather than the steepest over the band.

## Random jitter estimate

ngspice has no periodic noise analysis and its devices make no noise in a transient, so the random jitter is estimated from the impulse sensitivity of the ring and from `.noise` runs at frozen bias points (`model/jitter.py`). The model bench makes the runs at every corner, at the band that `band_near` picks for 4 GHz with trim mid and vctrl at the free-running lock point. The figure is the rms time error of the fabric clock's rising edges, integrated over 100 kHz to 125 MHz offset. It is a model figure and is labelled as such in the bench output.

We make five runs:

- `rj_pilot` is the ring as the characterisation builds it, run until it has settled. It gives the period, the phase of each stage node's two crossings and the node voltages of a clean cycle. The delay line is swapped for a copy with its two inner stage nodes brought out as ports, so that they can be kicked and held. A second circuit in the same run drives the reference buffer and a mux in its window state with one reference edge, and the output buffer hangs on the ring node as one of its loads.
- `rj_kicks` continues the same ring and puts 20 charge kicks of 0.2 fC on it, 0.03 T before and after each crossing of each of the five stage nodes. They are placed in order of phase, each over two periods after the last. One least-squares fit of all rising ring edges, with a step at each kick, gives the edge shift per unit charge h(phase) of every node. The first edge after a kick is left out of the fit because it has not settled. At tt, kicks of 0.2 and 0.4 fC give the same shift per charge within 3 % of the peak.
- `rj_ring_noise` holds all five stage nodes with voltage sources at each of the ten crossing instants of a clean cycle. One `.noise` run at each instant reads the sum of the holding currents weighted by h, which is the phase slope at that instant. The white part is averaged over the cycle by the trapezoid rule between crossings.
- `rj_buffer_noise` holds every node of the reference path (refbuf stages and mux output) and of the output buffer at the instant each node crosses mid-rail, and reads the noise current into that node and its DC current I. A stage adds a timing variance of S_i/2 · t_w / I², where t_w is the node's transition time.
- `rj_pump_noise` holds vctrl and reads the noise current of pump and bias into it with up and dn off, and with both on for the 40 ps overlap of the PFD reset.

Every `.noise` run uses the sparse solver, since KLU fails in `.noise`, and a separate AC source as its input, since `.noise` needs one. Each spectrum is fitted as white + flicker/f through points at 100 kHz to 1 GHz.

### Transfer to the output

| Source | Error at the output edges | Transfer |
|---|---|---|
| ring | accumulates over the cycles since the last injection | cleared at every injection, edge p = 1..N carries p periods of ring jitter |
| reference path | the injected edge's error | held on all N edges of its reference period |
| pump and bias | vctrl error times the period slope, accumulated over p cycles | first-order loop, v(m+1) = (1 − β)·v(m) + q(m)/C |
| output buffer | its own timing error | added to every edge |

β is N times the period slope against vctrl (band table) times the charge slope at the pin offset (charge curve) over the loop capacitance. It was 0.17 at ss, 0.24 at tt and 0.42 at ff with the earlier 0.64 pF loop capacitor, and the 0.85 pF capacitor scales it by 0.75. Because the cleared and held transfers are periodic in N, their time-averaged spectra are summed over the N harmonic transfers, so the noise that the injection folds into the band is kept. Sources are independent and add in power.

### Results

The model bench gives the following at each corner (model, from the runs above). Every corner is far inside the 5 ps limit and the 1 ps stretch.

| Corner | rj (ps) | ring | reference | pump | output |
|---|---|---|---|---|---|
| tt | 0.64 | 0.59 | 0.21 | 0.12 | 0.04 |
| ss | 0.91 | 0.81 | 0.40 | 0.08 | 0.07 |
| ff | 0.47 | 0.42 | 0.12 | 0.18 | 0.03 |

The ring dominates because its error builds up over 16 cycles between injections. Its phase noise is nearly flat in the band, since the injection clears it at every reference period, and rises below about 1 MHz with flicker. The figure shows the phase noise by source at tt.

![Phase noise by source at tt](plots/phase_noise_tt.png)

The five runs take 92 to 106 CPU seconds a corner, most of it in the kick transient and in the ten held operating points of the ring.

### What the estimate leaves out

- The ring's flicker noise is taken as fully correlated across the cycle and of one sign, which is an upper bound on its upconversion. The ring's flicker corner is near 1 MHz.
- The noise of the ring that reaches vctrl through the PFD and pump is left out. At β near 0.4 it adds a few percent in power to the ring figure.
- The reference's own jitter at the pad, the supply and the substrate are not included, and the PFD's noise on the pulse width is included only through the pump's overlap current.
- The cycle count of an edge runs 1..N, so the ring edge just after the injection is given a whole cycle of ring jitter rather than the part of a cycle from the mux to the ring node.

## Static phase offset

The loop nulls the net charge at the PFD, not the error at the mux, so every difference between the two paths through the mux, through the PFD and out of refbuf reaches the injected cycle. `model/offset.py` holds the equation, and the `offset` bench gives it the skews of the paths from short block runs at the corner.

Every skew is read with the ring and the reference meeting at the PFD pins at e0, the pin error (ring less ref_pfd) at which the nominal blocks' net charge is zero:

| Term | Read as |
|---|---|
| s_mux | ring node to mux output, less ref_inj to mux output |
| s_pfd | up pulse less dn pulse, less the pin error |
| s_ref | ref_pfd less ref_inj |
| q | net pump charge for equal up and dn pulses, over I_CP |
| g | PFD gain, the slope of the net charge over I_CP against the pin error at e0 |

The net charge over I_CP at a pin error e is e0 + s_pfd + q + g·(e − e0), so the loop settles at

e_lock = e0 − (e0 + s_pfd + q)/g.

The reference reaches the mux s_ref before ref_pfd and the ring reaches it e_lock after ref_pfd, so the mux output edge moves against the one the ring would have given by

Δ = −s_ref − e_lock − s_mux.

N ring periods and Δ fill one reference period, so the injected cycle is Δ·(N − 1)/N longer than T_ref/N and each other cycle Δ/N shorter. With g = 1 and e0 = 0 the shift is simply s_pfd + q − s_mux − s_ref. The gain is not one because the PFD's pulses depend on how close its two edges come: the ring's pulse starts later when the reference edge is near it. Between a ring 9.9 ps early and 6.9 ps early the bench reads g = 1.31 at tt, so a charge offset moves the lock error by only 1/g of itself.

The pulse edges are taken at vdd/2 as the mean of a pulse and its complement, because the pump steers on the pair. q then holds what the pump's switches make of the PFD's real pulses, and most of it is that switching rather than the current mismatch. For each seed, q is the nominal switching part plus (I_up − I_dn)/I_CP times the seed's mean pulse width.

### Mismatch model

Every kit device of refbuf, mux, pfd, pump and bias gets a threshold offset `delvtrand`, drawn from a normal distribution with

σ = vt_sigma_fin/√(nfin·l/20 nm),

where vt_sigma_fin is 30 mV for one fin at 20 nm at every corner (the corner parameter of the same name). A seed draws every device of the five blocks together with numpy's default generator, so the timing paths and the pump of one seed are independent. The delay line, the output buffer and the kit drivers are left at nominal, because they move the ring period, which the loop takes up, and not the offset.

| Device | nfin, l | σ |
|---|---|---|
| one fin at minimum length | 1, 20 nm | 30.0 mV |
| PFD input gates and latches | 2, 20 nm | 21.2 mV |
| PFD window delay | 1, 40 nm | 21.2 mV |
| mux ring and reference data devices | 28 and 20, 20 nm | 5.7 and 6.7 mV |
| refbuf output stages | 24, 20 nm | 6.1 mV |
| pump steering switches | 48, 20 nm | 4.3 mV |

### The offset bench

The bench (`benches/offset.py`) makes these runs at each corner, all at coarse code and vctrl of the loop bench's lock (0.36 V), mid trim and N = 16:

- `currents`: operating points of each seed's pump and bias at 0.36 V with up alone and dn alone, each started from the nominal pump's.
- `settle`, `pilot`, `secant` and `nominal`: the nominal blocks wired as in the core, with refbuf fed through 50 Ω, an open delay line whose output carries the ring node's loads (mux, PFD, output buffer into 50 fF and the counter's clock gate), the whole delay line after the mux, and the real pump and bias holding vctrl. The reference is moved by the secant until the net charge is zero, which gives e0, g and the nominal skews, with s_mux read at the next ring edge.
- `mux`: 31 muxes in the ring state on the nominal ring edge, replayed.
- `seeds`: 31 copies of refbuf, mux and PFD with the pump's switches as load, on the replayed nominal ring node.

A seed's skews are the nominal ones moved by the seed's difference from the copy of the nominal cells in the same replayed runs. The replay keeps the ring node's real edge (about 38 ps at tt) and saves a delay line a copy.

### Results

These figures come from one `signoff sim signoff/onefold.toml offset` run at each corner of the bench as committed (schematic block runs, combined in the model). The breakdown gives each path's share of the injected-cycle error, signed so that the shares add up to it.

| Figure | tt | ss | ff |
|---|---|---|---|
| Lock error at the PFD pins, nominal | -6.90 ps | -6.11 ps | -6.40 ps |
| PFD gain g | 1.31 | 1.39 | 1.39 |
| Injected-cycle error, nominal | -0.07 ps | -1.60 ps | 0.06 ps |
| Shares, nominal: mux / PFD / refbuf / pump | -6.54 / 3.85 / -0.01 / 2.62 ps | -7.32 / 5.00 / -0.01 / 0.73 ps | -5.94 / 3.17 / -0.00 / 2.83 ps |
| Worst of 30 seeds and the nominal (row `offset_worst`, at most 4 ps) | 5.50 ps (seed 12) | 6.86 ps (seed 13) | 3.84 ps (seed 12) |
| Shares of the worst seed: mux / PFD / refbuf / pump | -6.67 / 9.02 / 0.59 / 2.56 ps | -7.31 / -0.34 / -0.06 / 0.84 ps | -6.12 / 6.75 / 0.42 / 2.79 ps |
| Sigma over the seeds | 1.93 ps | 2.57 ps | 1.36 ps |
| Sigma of each share: mux / PFD / refbuf / pump | 0.33 / 1.81 / 0.41 / 0.07 ps | 0.39 / 2.36 / 0.60 / 0.06 ps | 0.28 / 1.29 / 0.28 / 0.06 ps |
| Time points, all transients | 1938 | 1969 | 2994 |
| CPU minutes (two benches side by side) | 3.38 | 3.41 | 3.88 |

The ff runs use half the largest step of the other corners (1 ps in the nominal runs, 2 ps in the seeds run), because a reference edge stalls ngspice there at the larger steps.

The nominal lock errors agree with the largest errors of the loop bench's last 8 injections (6.41, 5.82 and 6.39 ps at tt, ss and ff, whole run of the README). The loop bench's deterministic jitter is the largest deviation of any fabric-clock period (0.70, 1.14 and 1.70 ps), so it also holds the ring's drift between injections. The nominal injected-cycle errors (-0.07, -1.60 and 0.06 ps) come within 0.7 ps of it at tt and ss, but at ff the loop's figure is 1.6 ps larger, so the ff loop holds a deviation that these block runs do not give. The bench leaves out the vctrl leakage, vmon's kicks and the charge sharing that the loop run has.

The PFD sets the spread at every corner, and the worst seeds fail 4 ps at tt and ss (see the failure note on PFD mismatch). The early latch of the PFD settles either way after the seeds' supply ramp (16 or 17 of 31 copies high), and its effect on the pulses was not measured. The copy of the nominal cells on the replayed ring node reads the PFD skew 0.24, 0.06 and 0.02 ps away from the nominal copy at tt, ss and ff.
