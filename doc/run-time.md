# Run time

A whole `signoff run` of the tree, faults and tests included, must take at most 200 CPU minutes. The row is open in `signoff/pending` as `run_time`. The transistor loops, whose injection counts the rows fix, and the model and ramp benches, which make every block run of the characterisation, take most of it.

## Bench by bench

CPU minutes (bench_cpu_min, the script and every ngspice, Icarus, Verilator and OpenROAD run it waited for) and transient points (sim_time_points, every point ngspice took) of each command bench at each corner in the clean-clone run of 0eefdc7 (`.ci/run` with an empty HOME, 8 cores, up to eight benches side by side, nothing else running). Every bench makes each run that it reads, as the sign-off judges each bench on its own runs. The deck benches print neither; their ngspice logs give the analysis time and the data rows.

| Bench | tt | ss | ff | Runs |
|---|---|---|---|---|
| loop | 31.6 (79,527 points) | 31.9 (79,523) | 33.9 (89,653) | tuning, pre-run, settling run of 21, 21 and 16 injections, ten-cycle run, block runs for the model |
| loop2x | 18.9 (38,058) | 23.0 (46,132) | 23.3 (46,483) | tuning, pre-run, settling run of 8, 13 and 8 injections, ten-cycle run |
| model | 15.6 (120,103) | 20.4 (146,652) | 18.4 (117,226) | block runs, band table on about twenty codes, capture at N = 12, 16 and 20, whole-core tuning ramp, noise and kick runs, lock from reset at three N |
| ramp | 16.4 (151,233) | 18.3 (191,846) | 15.7 (130,498) | block runs with band tables at three temperatures, 2 × 20 ms of model with the RTL |
| acquire | 8.6 (17,716) | 7.2 (17,701) | 9.3 (20,975) | pre-run, core with the RTL from the end of the search to four injections after the launch |
| bandwidth | 3.6 (42,708) | 3.9 (41,682) | 5.9 (49,354) | charge and vctrl-step runs, period slope at the code of each N, model step response at three N |
| capture2x | 6.2 (24,949) | 5.6 (25,440) | 5.5 (24,414) | N = 16 and 20 |
| dline | 4.6 (51,732) | 4.3 (55,254) | 5.1 (66,985) | |
| dline2x | 5.4 (52,891) | 4.5 (56,725) | 5.1 (68,182) | |
| refstop | 5.1 (10,041) | 4.9 (11,805) | 10.4 (23,313) | core with the RTL, reference stopped low; at ff the run stalls at 2.5 ps and reruns at 1.25 ps |
| offset | 3.7 (3,007) | 3.8 (3,024) | 5.4 (5,079) | 30 seeds on the timing paths and the pump |
| refmon | 1.6 (15,706) | 1.5 (15,706) | 3.8 (31,207) | |
| pfd_late | 1.7 (16,546) | 1.8 (16,546) | 2.5 (16,553) | |
| pump_overlap | 0.7 (8,091) | 1.0 (8,069) | 1.1 (8,119) | |
| pump_settle | 0.9 (15,065) | 0.9 (15,067) | 0.8 (15,069) | |
| vmon | 0.5 (32,320) | 0.6 (32,187) | 0.8 (32,516) | |
| pump | 0.4 (2,586) | 0.3 (2,586) | 1.4 (2,586) | |
| flow | 12.0 | | | once, at no corner |
| logic | 1.2 | | | once, at no corner |
| Command benches | 138.8 (flow and logic included) | 133.9 | 148.3 | 421.0 in all |
| pfd (deck) | 2.2 (2,708 rows) | 2.0 (2,708) | 2.8 (2,708) | ngspice's analysis time |
| refbuf, outbuf (decks) | about 0.5 | about 0.5 | about 0.5 | ngspice's analysis time |

The counter deck's log gives no analysis time in this run. The four faults took 450 s of wall time and 17.5 CPU minutes in their benches (the flow fault 10.8, the model fault's bandwidth bench at tt 3.1, the pump fault 2.6 over three corners, the logic fault 1.1), and all four were caught. The spec stage took 3,535 s of wall time. The whole `.ci/run` (apt and pip, 747 tests, sign-off) took 465.1 CPU minutes (user 461.1, system 4.0) and 67.9 minutes on 8 cores, and ended SIGNOFF OPEN with exit 0: the spec check met 101 of 105 items, and the four it missed (pfd_reset, pfd_gated_skew_loop, band_fit, offset_worst) are rows of `signoff/pending`.

Every bench but acquire and refstop took the same time points as in the clean-clone run of b70a26e (293.5 CPU minutes, 42.6 minutes on 8 cores), so the rise is the machine's: a point cost about 1.3 to 1.5 times as much here (loop 97.4 CPU minutes against 74.1 for the same 248,703 points). The acquire bench is new and added 25.0 CPU minutes. refstop at ff went from 8,676 to 23,313 points, because since en is held low until the launch its run stalls at 2.5 ps 2 ns after the stop, for a cause not recorded, and reruns at 1.25 ps (refstop 20.4 CPU minutes against 8.9).

### What sets the floor

The budget is 200 CPU minutes on the slower of the machines seen. The run of 0eefdc7 took 465 CPU minutes here, where a point cost 1.3 to 1.5 times as much as in the run of b70a26e, and 67.9 minutes of wall time on 8 cores, so on a 2-core machine it would take about 230 minutes against CI's 120. The run splits as follows:

- The two transistor loops take 162.5 CPU minutes (loop 97.4, loop2x 65.1), 35 % of the whole. Their length is set by the rows: model_agreement compares 20 transistor injections after the 29 ps phase step, the settling run must end with the ten-cycle run's last five injections within 0.2 ps, and the ten-cycle run is ten reference periods in lock. A point of the whole core costs 18 to 24 ms on the faster machine and about a third more here, over 90 % of it in device evaluation, at the 2.5 ps step that the jitter rows need (fifth round). With the 0.85 pF capacitor the loop's β is lower (0.15 at tt on transistors), so the settling runs take 21, 21 and 16 injections.
- The model and ramp benches take 104.8 (54.4 and 50.4). About half of the ramp's repeats the model bench's block runs at the corner's own temperature (`characterise_run_time`).
- The two benches of the core with the RTL take 45.4 (acquire 25.0, refstop 20.4).
- The block benches, the bandwidth bench, capture2x, offset, flow, logic and the decks take about 132 (108.3 in command benches, and about 24 in decks, the whole run less what the benches, faults and tests printed), and the tests and faults about 20.

The two loops alone take 162.5 CPU minutes on this machine, so every other bench would have to fit in 37.5. The specification's split of the loop run (a behavioural settling run, then ten transistor cycles in lock) does not help while model_agreement reads 20 transistor injections after a phase step (sixth round). The limit stays open in `signoff/pending` as `run_time`, with this run as its best figure.

## Rounds of cuts

The budget was first missed when the logic, model, vmon and capture benches were added (`doc/failures/run-time-budget.md`). Each round below kept every row figure, and each cut was checked against the run before it at tt, ss and ff.

### First three rounds

The first whole run took 277 CPU minutes (44 minutes on 8 cores) against 150 for that stage. Most benches simulated more than their rows read. The pump bench ran 30 OTA-only seeds that no row reads, and every seed's first operating point needed about 2,500 Newton iterations from scratch. The refbuf, pfd and pfd_late decks ran whole periods before and after the edges they measure, the dline bench held every band for three guessed periods, and the characterisation ran vmon hold runs whose kick the model leaves out. The transistor loop is bounded by its time points. A point of the whole core costs about 20 ms, over 90 % of it device evaluation (3.3 Newton iterations a point at the 1.25 ps step), and neither a looser reltol nor the sparse solver changed that.

The first rounds made these cuts:

- pump: the OTA-only runs are gone, and each seed starts from the nominal operating point (.nodeset), so 30 seeds cost what one did.
- pump_settle runs its supply ramp case alone at 100 ps, and pump_overlap averages four periods instead of eight.
- refbuf, pfd and pfd_late simulate only the edges they measure. counter's ring run takes a 2 ps step.
- dline uses three pilot codes, holds a band for half a period of settling plus one period, and runs the slow bands at ss at 5 ps and ff at 1.5 ps.
- The characterisation keeps only vmon's ramp run, starts the ff charge run at its working step, and sizes the ramp's other temperatures from one pilot. The loop bench passes its own coarse code to the capture run.

The next whole run took 194 CPU minutes (33 minutes on 8 cores), with the block benches and characterisation at 110 and the loop at 84. A later whole run, with vmon added to the core, took 223 (loop 104), because a bench's CPU time moves by up to a third with the machine's load. This is the third round of cuts after the loop split and the characterisation note, and the run still misses 150. The loop's two transistor runs need 64,000 to 83,000 points a corner at the steps the jitter rows need, so the loop alone stays near 80 CPU minutes. The doubled-wire loop of the next stage would add as much again, so within 200 the settling run must move to the behavioural oscillator and dividers that the specification allows where the transistor loop takes over 30 minutes a corner.

### Fourth round

After the trim rebuild and the doubled-wire benches the clean-clone run of dbc7906 took 332 CPU minutes (48 minutes on 8 cores). The capture run then ran twice in each of the capture, model, ramp and loop benches, because its last step landed short of the window and was placed again. The steps are now aimed from the shift that each step inherits from the one before, with one more step just inside the window's early end, so one run reaches both ends at every corner (2.0 CPU minutes a corner for the capture bench, against 4.1 to 5.5). The clean-clone run of e97a594 took 305 CPU minutes (42 minutes on 8 cores), with the new capture2x bench (5 in all) included; the two transistor loop benches take 160 of them.

A point of the whole core now costs about 22 ms even on an idle core (70.7 s for 3,220 points of the ten-cycle run at tt, with the rest of the machine idle), against 26 ms with eight benches side by side, and KLU and the sparse solver gave the same time. The loop's two transistor runs and loop2x's ten-cycle run are fixed in length by the rows, so the limit stays open until the settling runs move to the behavioural oscillator and dividers.

### Fifth round

The block benches were cut again, each checked at tt, ss and ff against the committed tree on the same loaded machine (up to eight simulations side by side, so a CPU minute moves by up to a fifth from run to run; the time points do not).

- pump_settle: the release deck integrates with Gear at 200 ps instead of trap at 20 ps (60,000 points to 15,000). CPU minutes 3.96/3.40/3.27 to 0.73/0.65/0.77 (tt/ss/ff). The settling times moved by at most 0.2 ns, and the 0.04 % drift that trap's ringing left at ff is gone. The ramp deck stays on trap at 100 ps, because on Gear at 200 ps it stalled in the supply ramp at ff.
- dline and dline2x: the trim run keeps three periods of each gate level and trim end instead of six (trim points 8,800 to 5,700 at tt and ss, 17,500 to 11,200 at ff; the bench's points about 6 % fewer at tt and ss and 9 % at ff). The bands are unchanged. The bench's CPU minutes were 4.20/4.46/5.49 before and 4.48/3.98/5.58 after for dline, 4.65/5.41/5.61 and 4.44/4.48/5.62 for dline2x (tt/ss/ff), so the cut is smaller than the load's spread. The trim step moved by at most 0.00004 percentage points and the slew times by up to 2 %.

Three further cuts failed and were left out:

- dline at tt with the slow bands at 5 ps, as at ss. The run stopped with "timestep too small" on `xmux.selb` during the start kick, and with a corner every 2 ps on a dummy source for the first 400 ps it stopped again at 1.07 ns, so the tt step stays at 3 ps throughout.
- The offset bench's seeds run (31 copies, 489 points, about 150 CPU seconds at tt). Every corner of the replayed ring node is a breakpoint, after which ngspice cuts its step tenfold, and the replay holds a corner every 2 ps while the node is more than 1 % of vdd from a rail. Replayed as a behavioural source with no breakpoints, the run fell to 304 points, but the reference buffer stalled 13 ps after the reference edge until that edge carried corners of its own. With corners every 2 ps along the edge and for 50 ps after it, the worst seed moved from 5.50 to 5.79 ps and the replayed nominal's PFD skew from 0.24 to 0.06 ps against the nominal run. Keeping 2 ps corners only 10 % of vdd or more from the rails gave 347 points and 5.66 ps. Both miss the 0.1 ps the cut may move a figure, so the PFD skew of the worst seed moves by 0.16 to 0.26 ps with the step placement alone, and the committed figure carries that spread.
- The counter deck's window runs at 80 points a period and at most 3 ps instead of 100 and 2.5 ps. The deck's points fell only from 39,144 to 34,578 at tt and ss, because the stand-in's pulse corners are breakpoints too, and at ff the free run stopped with "timestep too small" on `clk_m` at 4.0 ns. Its points cost about 7.5 ms each (3.5 Newton iterations, 90 % of the time in device evaluation), so the deck stays near 5 CPU minutes a corner.

The capture, capture2x and refmon benches were not changed, and no longer step was tried on them. The capture run (10,000 points at tt) is bounded by its 2.5 ps step, at which it already stalled once at ss, and it needs a whole reference period between injections. refmon's stop run is held at 5 ps while the reference is still, because 10 ps stalled at ff, and its slow run at 1.25 ps throughout.

The loop benches and the shared block runs were cut in the same round.

- loop and loop2x take one 2.5 ps step in every run. The ten-cycle run had 1.25 ps (32,128 points), and its figures at 2.5 ps (16,128 points) stayed within 0.1 ps of those at 1.25 ps once settled (dj 0.85 against 0.70 ps at tt, settled error 6.52 against 6.41 ps). The step correction at the handover and the second tuning ramp went with it. At ff the buffer's stall at this step is avoided by corners on the reference source around each edge, every 2.5 ps from 50 ps before to 100 ps after (a corner every 1.25 ps cost 25,500 points in the ten-cycle run, every 2.5 ps 20,200). A step of 5 ps stalled at every corner, even with the corners, and left the ring 0.4 ps a cycle slow. The settling run at tt still needs its 16 injections: with 11 the ten-cycle run drifted 0.36 ps over its last five injections.
- runner keeps every run that reads no file of its own under a digest of what ngspice reads for it (the deck without comments, the subcircuits it instantiates, the other lines of its included files, the start-up file and the binary). The ramp bench then takes all of the model bench's block runs but its two extra band temperatures, the capture bench takes the model bench's capture, probe and band runs, and a fault's rerun takes every run that its patch does not touch. The store sits in `build/simcache`, which the faults check copies with the build.
- numba keeps its compiled model on disk, which saves about 6 CPU seconds in each of the dozen bench processes that run the model.

With the loop at one step, its tuning ramp, settling run and ten-cycle run took 45,794 points at tt against 66,232 before, and 47,359 at ff against 75,132. The bench's CPU minutes (25.8 at tt and 28.1 at ff, with the machine loaded by other runs, against 27.0 and 30.3) fell by less, because a point of the whole core costs 22 to 27 ms with the load, and the pre-run (5,146 points at tt) and the model's block runs (20,000 points) are unchanged.

The clean-clone run of 1e45eee took 316 CPU minutes (54 minutes on 8 cores), the same as before the round. The command benches fell from 268 to 254 (ramp 27 to 13, capture 6 to 0, pump_settle 8 to 2, loop2x 52 to 47, loop 87 to 83), while the model bench rose to 25 with its statistics counted and the machine more loaded, and the faults took 37.5. The model fault took nothing from the cache, because the start-up file that signoff writes names the root of the fault's copy, and the digest reads it. The next round must leave that line out of the digest and move the settling runs to the behavioural oscillator and dividers.

### Sixth round

The simulation cache of the fifth round was taken out, because the sign-off judges each bench on its own runs, so every bench again makes each run that it reads. The acquisition work that landed in the same tree added runs of its own: the model bench measures capture curves at N = 12 and 20 beside N = 16, takes its band table at the whole core's loads on about twenty codes, and runs a whole-core tuning ramp for the band_fit row; the capture bench runs N = 12, 16 and 20 and capture2x N = 16 and 20. The clean-clone run of 058d3d8 took 413 CPU minutes (78 minutes on 8 cores), with the command benches at 333 and the faults at 56.5 (the model fault 43.7).

Two cuts were looked at and left out:

- The loop's pre-run takes 5,146 points at tt, 2,680 of them in its first 6 ns. The corner source that caps the step during the supply ramp sets a breakpoint every 10 ps, and ngspice restarts with a small step after each, about six points a corner; trtol, chgtol and first-order Gear left the count unchanged (2,676 to 2,681 points in the first 6 ns). Without the corners the run stalls at ff, so the pre-run stays at about 1.5 CPU minutes a corner.
- The specification's split of the loop run (a behavioural settling run, then ten transistor cycles in lock) does not shorten the transistor runs here. The model_agreement row compares the model with 20 transistor injections after a phase step, so a transistor step response of at least 21 injections stays, and the ten cycles in lock follow it. The loop takes 26 injections at tt, 31 at ss and 21 at ff today, and the split would take 31 at every corner.

The limit stays open. What is left to cut is in the model and ramp benches, which both make every block run of the characterisation (the ramp at three temperatures), and in the two transistor loops, whose injection counts the rows fix.

### Seventh round

The benches were changed after the clean-clone run of 058d3d8 to make each run once where a row allows it. 
- The capture bench is gone. The model bench already makes the capture runs at N = 12, 16 and 20 for its own parameters, and it now prints the capture rows from them as soon as those runs finish, so that a later failure in the bench cannot hide them. The capture bench took 8.1, 10.4 and 9.3 CPU minutes in the run of 058d3d8. capture2x is unchanged.
- The bandwidth bench is new. It makes only the short block runs that the loop gain reads (charge against error near lock, the vctrl step per charge and the ring's period slope at the code of each N) and the model's step response at three N.
- The model fault (loop_capacitor_prefix) is aimed at the bandwidth row at N = 16 and tt, so the faults stage reruns only the bandwidth bench at tt for it. Aimed at modes_lock, it reran the whole model bench at three corners and took 43.7 of the faults' 56.5 CPU minutes in the run of 058d3d8.
- The ramp bench stays, because the locked rows temperature_ramp and ramp_band_moves read figures of a bench named ramp. It still repeats the model bench's block runs at the corner's own temperature before its other two temperatures.

The clean-clone run of b70a26e timed this layout: 293.5 CPU minutes against 413 for 058d3d8, with the faults stage at 11.6 CPU minutes (287 s) against 56.5 (see Bench by bench above).
