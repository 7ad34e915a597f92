Design review
=============

The plan was reviewed before any design work by readers who had only the requirements and the plan, and who worked concrete cases through it at the worst corner. A second reading of the plan added five cases (rows 11 to 15). After the first loop locked on transistors, one more reading of the updated plan and the loop's own runs added rows 16 to 22, and a reading of the whole design with its sign-off runs added rows 23 to 33. A later reading of the design with its newer runs added rows 34 to 40, and a transistor run through the sequencer's own entry into acquisition added row 41. Each row gives the failing case, its severity, the fix, and the run that covers it. A run marked *not yet* does not exist in the project, and its row stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 36 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix
     - Test or run
   * - 1
     - The band search voted on the PFD's early flag with injection on. At ss and N = 20 a mid code puts the ring edge in the reference's low half, the mux stalls, and the search settles on N·T = 2·T_ref, a lock at 2.5 GHz that the window flag does not catch. The behavioural loop showed the same harmonic lock at 2 GHz when it was started without restart.
     - high
     - The search counts fb with injection off (successive approximation on coarse over a 32-cycle gate). The counter restarts from a reference edge before injection. Lock needs exactly one fb a reference cycle.
     - Behavioural loop (``benches/behavioural/loop.sp``): without restart it locked at 2 GHz, with restart it locks at 4 GHz. The ``loop`` run starts from restart at every corner. The ``model`` bench runs the logic and the model from reset, band search included, at N = 12, 16 and 20 at every corner, and the ``logic`` bench has a start with the ring near twice the period (``harmonic_start``). The transistor stall run at ss, N = 20: *not yet*.
   * - 2
     - One band step moved the period by 1.2 to 1.8 % at ss, so a tracking move shifted the next injected edge by 48 to 70 ps against a 25 to 31 ps window, and lock dropped on the first drift move.
     - high
     - The band word is split into coarse (set by the search) and trim (moved by tracking), with a trim step of at most 0.25 % of the period at every corner and N.
     - ``dline`` bench prints ``trim_step_max_pct``, the largest change of the period in one reference period during a slewed move: 0.004, 0.002 and 0.008 % at tt, ss and ff. The ``ramp`` bench (model with the logic) prints the injected-cycle error across a trim move in lock, ``trim_move_error_ps``: 1.82, 0.95 and 2.65 ps (row 11).
   * - 3
     - A 3:1 band family does not reach 3.0 GHz at ff, because the ring speed and the bank capacitors both spread with the corner.
     - high
     - Coarse spans about 4.6:1 at ss in 64 bands, reaching 5.5 GHz at ss and 2.8 GHz at ff at the window ends. Codes are clamped in the logic.
     - ``dline`` bench (``fmin_ghz``, ``fmax_ghz``) at every corner, and the ``model`` bench's lock from reset at N = 12, 16 and 20 (``locked_modes``). ``dline2x`` (wire loads of the delay line and mux doubled): overlap 34.0, 24.0 and 34.4 %, 1.26, 0.77 and 2.12 GHz to 7.23, 5.14 and 10.18 GHz at tt, ss and ff.
   * - 4
     - The ring edge reached the PFD through two gates and the reference through one, so the loop nulled one NAND delay (11 to 15 ps) into the injected cycle.
     - high
     - The PFD takes its ring input from the delay-line output that feeds the mux, and gates both inputs with one identical pair of NAND gates. The counter supplies only sel.
     - ``pfd`` bench (``gate_skew_ps``, identical drivers) and ``loop`` (``dj_ps``, ``gated_error_ps``). In the loop the injected cycle moves by 0.39, 0.66 and 0.55 ps at tt, ss and ff, but the gated nodes settle 2.0 to 2.9 ps apart because the ring edge is slow (see the failure note on the ring edge), so the 1 ps test is open.
   * - 5
     - The gated tri-state PFD held DN for a whole reference period when the reference edge fell after sel had fallen, pulling 250 mV off vctrl in one cycle.
     - high
     - Both PFD latches clear when sel falls, so a missed edge gives at most a window-wide pulse of the right sign.
     - ``pfd_late`` bench: reference 9 ps after sel falls at the PFD pins, charge of the right sign and at most 0.85 of a window's worth at every corner.
   * - 6
     - The pump stack gave mirror and cascode 60 mV each, which is the linear region at 125 °C, and OTA offsets reached the current at 0.6 to 1.2 % per mV.
     - high
     - The stack is budgeted from saturation at 125 °C (mirror 120 mV, cascode at least 80 mV, switch at most 15 mV), the switches steer into a dump node held at vctrl, and mismatch is budgeted device by device.
     - ``pump`` bench: stack margins at 0.25, 0.39 and 0.45 V, no-mismatch slope and 30 seeds.
   * - 7
     - The static-offset budget summed to 4.0 ps at mid values and to 4.6 to 5.4 ps at the allowed reset pulse, charge sharing and reference-buffer loading.
     - high
     - Reset pulse 20 to 30 ps, steering node buffered, a third refbuf output for the logic, identical ref_inj and ref_pfd stages and loads, budget 3.4 ps, 60 injections in the loop run.
     - ``pump_overlap`` (up and dn together for 30 ps at 0.275 and 0.39 V), ``refbuf`` (skew with real loads), ``pfd`` (``reset_ps``), ``loop``. The reset pulse is 34 ps at ss and 18 ps at ff, outside 20 to 30 ps after three sizings, and stays open. The ``offset`` bench draws 30 fixed mismatch seeds on the mux, PFD and refbuf paths and the pump, and the model's offset equation combines them. The worst seed's injected-cycle error is 5.50, 6.86 and 3.84 ps at tt, ss and ff against 4 ps, because the PFD's two- to four-fin devices spread the offset by 1.3 to 2.4 ps (one sigma). The budget's 0.5 ps for PFD skew holds only without mismatch, and the row is open (see the note on PFD mismatch).
   * - 8
     - A 7-bit search reached codes that wrap the 5-bit stage banks, so an unreachable target ended on a wrong code with no calibration failure.
     - high
     - Every code is clamped in the logic, and CAL_FAIL is raised at an end code or after 512 acquisition cycles.
     - ``logic`` bench cases ``cal_fail_too_fast`` and ``cal_fail_too_slow`` (``cal_fail_flagged``).
   * - 9
     - A reference that stops leaves the logic frozen with lock asserted, and the mux stalls the ring.
     - medium
     - refmon asserts ref_lost within 16 ns without a reference clock, which clears lock, sets LOL and drops inj_en.
     - ``logic`` bench cases ``reference_stopped_high`` and ``reference_stopped_low``, with a harness that asserts ref_lost 16 ns after the last reference edge. The ``refmon`` bench (schematic, reference through 50 Ω and refbuf with its loads) asserts ref_lost 9.19, 13.61 and 5.80 ns after a stop high and 9.21, 13.64 and 5.81 ns after a stop low at tt, ss and ff, never at 250 MHz with 2 ns edges, and releases within 0.17 to 0.26 ns. The ``refstop`` bench (whole core on transistors with ``onefold_logic`` in co-simulation, reference stopped low after injected running) asserts it 9.20, 13.62 and 5.80 ns after the last edge, and the ring, stalled by the mux with no edge in the 2 ns before, runs free with 6 edges in 1.5 ns at every corner. Both from ``signoff sim`` runs of each corner on the tree that added them.
   * - 10
     - CI time was undercounted (about 300 CPU minutes against 240).
     - medium
     - The ramp is its own bench, the model-row fault aims at a short bench, and every bench is timed once at tt with the totals recorded.
     - Each bench's CPU minutes at each corner from one whole ``signoff run``, in the run-time note (``doc/run-time.md``).
   * - 11
     - A drift-tracking step of 0.25 % moves the next injected edge by 10 ps at 4 GHz, and at ss (8 % correction a cycle) about a dozen injected cycles exceed the 4 ps jitter limit. The loop run keeps its codes fixed, so the dj row does not see it.
     - high
     - Each trim unit's gate is slewed through 2.2 MΩ and 1 pF (``trimdrv``), so a move reaches the ring over 290 to 800 reference periods (10 to 90 %, unit turned off, ff to ss). A bypass closes the resistors during reset, band search and acquisition, and tracking waits 4096 cycles between moves.
     - ``dline`` bench: the drive's slew from a run of one cell alone, and the ring period at nine gate voltages of the moving unit. ``ramp`` bench: the model takes both, and the worst injected-cycle error across a move is 1.83, 0.94 and 2.73 ps at tt, ss and ff (whole run of the README), over the ramp's own moves and moves played on the model alone next to mid and at the trim's ends.
   * - 12
     - In lock, the Gray-coded fb count can be sampled as its bits change, so a gate reads 31 or 33 and the lock flag drops with no phase error.
     - medium
     - fb's active edge is placed near the reference rising edge and the count is sampled on ref_clk's falling edge. A gate may differ by one count only if the next gate is exact.
     - ``logic`` bench case ``fb_delay_sweep`` (fb delay over its corner range, with jitter, lock never drops).
   * - 13
     - sel edges that follow a ring edge by a fixed gate delay cannot sit within T/8 of the window centre at both 3 and 5 GHz over the corners.
     - high
     - sel is en AND NOT(tap), where tap is the first delay-stage output, so both sel edges move with the period.
     - ``counter`` bench at 3, 4, 5 and 5.5 GHz, N = 12, 16 and 20, at every corner, with rows on both edges.
   * - 14
     - When the reference stops, the logic has no clock to drop lock, injection or the pump, so vctrl runs to ground while lock is reported.
     - high
     - ref_lost clears lock, inj_en and the pump enable asynchronously and sets LOL. Only its release is synchronised.
     - ``logic`` bench cases ``reference_stopped_high`` and ``reference_stopped_low``. The ``refstop`` bench (schematic with the RTL, ``signoff sim`` at each corner): inj_en, en and lock fall 12.2, 13.2 and 12.6 ps after ref_lost rises at tt, ss and ff, with no reference edge, and lol stays high. While the window stays open before that, dn pulls vctrl from 0.356, 0.345 and 0.358 V to 0.259, 0.187 and 0.299 V with the pump's bias still settling in that short run, and a settled pump would reach ground, which the relock from SEARCH and its preset recover.
   * - 15
     - A trim capacitor step shrinks three times at the fast corner, and a part locked at one temperature end must follow the whole drift one way from mid-range.
     - medium
     - Trim is switched starving current, and each half of the trim range must cover the whole drift. The stage foot is made weak, so that at mid trim the 16 units on carry about half of its current.
     - ``dline`` bench prints the range from mid, up and down (18.5 / 83.0, 15.9 / 63.4 and 20.5 / 100.2 % at tt, ss and ff). The ``ramp`` bench prints the drift at fixed codes against each half of the tracking range (drift 18.3, 14.6 and 20.7 %, smaller half 23.6, 21.0 and 25.8 %, margin 5.3, 6.4 and 5.1 %) and runs the ramp both ways with no lock drop at every corner.
   * - 16
     - The run-time budget could not hold. The block benches took 24 CPU minutes a corner and the loop 35, and a 1 µs ring transient across a slewed trim move would add over 30 a corner while it cannot resolve a change of a few femtoseconds a cycle. The total came to about 345 CPU minutes, 170 minutes on a 2-core machine against 120.
     - high
     - The trim move is checked quasi-statically (the drive's slew alone, the period at points along it), the block benches are trimmed, the loop is split (row 19), and the table is rebuilt from measured times.
     - Each bench's CPU minutes at each corner, from one whole ``signoff run``, in the run-time note (``doc/run-time.md``). The clean-clone run of e97a594, with the doubled-wire benches and the random-jitter runs, took 305 CPU minutes against 200 (332 before the capture run was cut to one run), and the limit stays open.
   * - 17
     - Binary trim units cannot be slewed. At a carry up to 16 fins slew off while others slew on, and the stage loses several units in the middle of a one-unit move, which the loop lags by 3 to 8 ps at ss.
     - high
     - Equal trim units, so that every move turns exactly one unit on or off.
     - The logic drives the 32 units as thermometer lines, so the register and the RTL benches check that every move changes one line. The model's injected-cycle error across the worst move is 1.83, 0.94 and 2.73 ps at tt, ss and ff (``ramp`` bench, ``trim_move_error_ps``, whole run of the README).
   * - 18
     - A reference that stops low stalls the ring for good. Sel has risen before the Nth edge, the mux follows the stopped reference, tap never rises again, and inj_en reached sel only through the window flop that tap clocks.
     - high
     - inj_en low forces sel low at once in the select gate, with no ring edge. The model follows the built gate.
     - ``counter`` bench, reference stopped low and inj_en dropped, at every corner.
   * - 19
     - Shortening the loop run to save time makes dj fail at ss. The injected cycle starts about 43 ps off and is corrected about 8 % an injection, so after 20 injections the last eight are still 14 to 16 ps off while the settled error passes.
     - high
     - A settling run at about 100 points a cycle until the error has settled, then ten reference cycles at the same step from the settled node voltages for dj, duty and power. Each figure names its run.
     - ``loop`` bench at every corner. In the clean-clone run of 1e45eee, dj is 0.85, 1.03 and 1.83 ps and the settled error 6.52, 5.80 and 6.30 ps at tt, ss and ff, both from the ten-cycle run.
   * - 20
     - Comparing raw error sequences spends most of the 20 % agreement on the 6.6 ps pin offset, which no block bench carries.
     - medium
     - The model and transistor responses are compared normalised, (e(k) − e_settled)/(e(0) − e_settled), with both settled errors printed. The model takes the PFD and pump as measured charge against input error.
     - ``model_error_pct`` and both settled errors in the ``loop`` bench at every corner: 3.4, 8.5 and 3.6 % at tt, ss and ff in the whole run of the README, with the model given a quartic fit of the tuning ramp and the ring started 29 ps late. From a 36 ps start, deep in the late ring's overshoot, the gap was 22 to 49 % (see the note on model agreement after the trim rebuild).
   * - 21
     - Started with the ring 37 ps late at ss, sel rose only 5 ps before the reference edge and the error then added up as a free-running ring's does (37, 57, 71, 80, 85 ps). At tt the first correction was 1 ps against about 9 ps expected, and at ff the error went 37, 13, 13 ps. The settled rows passed while the capture that the loop relies on did not hold.
     - high
     - A reference edge anywhere within ±T/8 of the ring edge must replace it completely at every corner and N. The model takes the measured capture.
     - The capture rows, share of a reference move that reaches the injected edge across the window, at every corner, printed by the ``model`` bench from its own capture runs (by the ``capture`` bench before). The worst share in the window is 1.045, 0.988 and 1.040 at tt, ss and ff, and 1.043, 0.516 and 1.043 with doubled wire loads (``capture2x``, open at ss in ``signoff/pending``), in the whole run of the README. A late ring is pulled past the reference (share 1.3 to 2.1), and the model follows the measured curve (see the note on the first injection).
   * - 22
     - At the ss process 4 GHz needs coarse code 9 at −40 °C and code 6 at 125 °C, about 16 % of the period, while the trim spans 8.7 % in all. A part locked at one end runs out of trim and vctrl part way through the ramp, and a coarse move then shifts the next injected edge by about 200 ps.
     - high
     - Each half of the tracking range must cover the whole drift with margin at every corner and N, with a wider trim of equal units or a stage current that cancels part of the drift. A coarse move in lock must be as hitless as a trim move, or never happen.
     - ``ramp`` bench, drift against each half of the tracking range and the ramp both ways, at every corner: no lock drop, 14 to 19 trim moves and no coarse move, with each half at least 5.1 % of the period wider than the drift. The drift was read at N = 16; the range at 3 and 5 GHz bands comes from the ring runs behind the trim sizing, 4.3 to 8.8 % of margin, and is not yet a bench figure.
   * - 23
     - A change of nsel while enabled is ignored. With the loop locked at N = 16, nsel set to 12 or 20 leaves lock asserted at 4 GHz, and no register shows the ratio in force. nsel = 3 while locked sets bad_nsel but does not hold the DLL in reset.
     - high
     - A change of nsel while enabled is a mode change. Lock drops, LOL is set, and the logic searches and acquires at the new ratio. nsel = 3 holds RESET whenever it appears, and a register of its own reads the ratio in force.
     - *Not yet.* Taken with the crossings and mode changes, after acquisition. Planned: logic bench cases 16 to 12 and 16 to 20 in LOCKED and in SEARCH, nsel = 3 in LOCKED and back, and the relock time in the model bench at every corner.
   * - 24
     - At ff process, 0.665 V and 125 °C the model and ramp benches stop with "capture must lie in (0, 1.05]", because the capture run measures a share of 1.057 there. No lock from reset, lock time or ramp figure exists at that operating point.
     - high
     - A share that the transistors give is data for the model, whose checks reject only what no circuit can give. The model, ramp and loop benches run at the four crossings in ``make crossings``.
     - *Not yet.* Taken with the crossings and mode changes. Planned: the model and ramp benches at the four crossings, recorded in ``doc/crossings.md``.
   * - 25
     - trim_move_error takes the worse of the ramp's own moves (14 to 19 a corner) and 12 model-alone stress moves, but at every corner 7 of the stress moves find no lock voltage in the band table and are left out without notice.
     - medium
     - The stress moves are chosen where the loop can be (a trim and temperature with a lock voltage, both directions, both trim ends). A move that cannot be evaluated fails the bench, and the figure says how many moves it covers.
     - *Not yet.* Open as ``trim_move_cases`` in ``signoff/pending``. Planned: the ramp bench at every corner, printing the count of moves covered.
   * - 26
     - At ss sel rises only 0.165 to 0.19 T before the ring edge and the mux's handover takes about 17 ps, so a reference T/8 early lands inside the handover. The worst capture share is 0.31 at N = 20 and 0.52 with doubled wire loads at N = 16, against 0.98.
     - high
     - sel rises early enough, or the handover is short enough, that a reference T/8 early is past the handover at every corner, N and wire load. The model takes the capture curve at the N it simulates.
     - The capture rows at N = 12, 16 and 20, printed by the ``model`` bench (by the ``capture`` bench before), and ``capture2x`` at N = 16 and 20, each a row, at every corner. sel now rises from an inverter of its own on ``tap`` through a two-high window pull-down (at ss and 4 GHz -0.258 T against -0.217 T). In ``signoff sim`` runs of the counter change the worst shares were 1.036 / 1.042 / 1.047 at tt, 1.045 / 1.038 / 1.025 at ss and 1.041 / 1.042 / 1.053 at ff (N = 12 / 16 / 20), and 1.040 / 1.024 at ss with doubled wires (N = 16 / 20). The model takes the capture curve of the N that it simulates. The note on partial capture at the window's early edge holds the figures and the ff crossing with slow passives.
   * - 27
     - Lock from reset rests on acquisition from what the band search leaves, up to 2.0 % of frequency at N = 20 at ss and 3.0 % at N = 16 at ss and -40 °C (0.40 to 0.56 T at the first injection), while the only transistor loop run starts from a 29 ps step. In a transistor run at N = 20 at ss with the ring 2 % slow, no reference edge fell inside sel for 44 injections, the ring drifted to 746 ps behind and slipped four cycles, and it was captured only at injection 45. The model predicted a 327 ps peak and capture at injection 22. With the ring 2 % fast the mux stalled it onto the reference at once.
     - high
     - The search leaves the ring on its fast side by design, with margin for its resolution and the model's band error. The model takes the late ring's pull and charge a period from the transistors. On a frequency step the model is judged by the capture injection and the injection from which the error stays within 10 ps, and the normalised response stays for the phase step.
     - In part. The model's late pulse starts where the PFD's gates open. *Not yet:* a search that leaves the ring on its fast side (margin checks over four gates were tried and taken out, see the note on the band search margin checks), and the transistor acquisition run at N = 20 from the search's code with its rows.
   * - 28
     - The trim drive is 32 cells of 2.2 MΩ and 1 pF (32 pF and 70 MΩ, fifty times the loop capacitor), although drift tracking moves one unit at a time and waits 4096 cycles between moves.
     - medium
     - One slewed drive serves the unit that moves and hands it to a static line when the move ends.
     - *Not yet.* Taken with the single trim drive, after the mode changes. Planned: the dline and ramp benches' trim figures unchanged or better, and the passives listed in the datasheet.
   * - 29
     - At ss process, 0.665 V and -40 °C the loop bench locks (settled 6.9 ps, dj 0.4 ps) and then stops in its model comparison, because the charge characterisation's settling run fails with timestep too small in the reference buffer. The loop bench also refuses any corner that its preset tables do not name.
     - medium
     - The characterisation runs mend their own steps as the other benches do. The loop bench takes its code from its band check and its settings from the corner's process.
     - *Not yet.* Taken with the crossings and mode changes. Planned: the loop bench at the four crossings in ``make crossings``.
   * - 30
     - In the late-ring run at ss, outw stays low from 2 to 180 ns, because the PFD counts a reference that is already high when its gates open as an edge at that instant and sees under 28 ps whatever the ring's lag. Every 32-period gate counts exactly 32 fb edges, so the lock rule would be met about 13 periods before the reference is first captured, with the ring about 600 ps behind. This was read from the transistor traces and the lock rule, and the RTL was not run on them.
     - high
     - A reference already high when the gates open, or no reference edge inside sel, shows as out of window in the PFD and in the model, and lock needs captured injections.
     - The PFD has a ``hit`` flag, a NAND arbiter that races the gated reference against a delayed copy of sel, and outw rises when a reference is already high at window opening or none arrives (``pfd`` deck rows ``pfd_outw_inside``, ``pfd_outw_outside`` and ``pfd_late_pull`` at every corner). The lock detector counts a gate only when outw stayed low throughout it. The logic bench's ``late_ring_start`` case holds the ring 2 % slow at N = 20 and lock rose 54 periods after capture. The note on a late ring read as inside the window holds the figures. The transistor acquisition run that prints outw and the fb count per gate is *not yet* built.
   * - 31
     - The model's band curve at the search's code is not the whole core's ring. At the code the search picks for N = 20, the ring at vctrl = vdd/2 is 1.23 % fast at ss and 0.93 % slow at tt on the loop bench's tuning ramp, against 2.01 % and 1.31 % fast in the model, so at tt the model and the transistors start acquisition from opposite sides of the window.
     - medium
     - The band curves are taken with the loads of the whole core, on enough codes that interpolation adds under a tenth of a band, and the model's period at a code and vctrl is held against a whole-core tuning ramp.
     - ``band_fit`` row in the ``model`` bench at every corner, the band table against a whole-core tuning ramp that the bench makes itself at its 4 GHz code. The band run now copies the counter's tap load at its own sizes and takes codes 4k and 4k + 3 and the codes near each band's guess. In ``signoff sim`` runs the miss was 0.033, 0.039 and 0.046 band at tt, ss and ff, where the earlier table was 1.13 % fast at tt.
   * - 32
     - trim_fast follows ``!tracking``, so a CTRL write that clears track_en while a unit is slewing closes the bypass and the gate jumps to its line. One unit is 1.6 to 2.1 % of the period, 63 to 85 ps at the next injection against 4 ps. A single shared slew drive adds the same step at take-over if its node sits at the far rail when the next unit is connected.
     - high
     - A move in progress always finishes on its drive in LOCKED, and a shared drive is set to the unit's present level before it is connected.
     - *Not yet.* Taken with the crossings and mode changes. Planned: a logic case that clears track_en mid-move, with the injected-cycle error across it in the model.
   * - 33
     - A legal change of nsel from 01 to 10 flips both bits, so a reference edge between them reads 11 (held in RESET with bad_nsel, bias down, and no LOL) or 00 (a search at N = 12 that is then dropped). The sequencer reads the pin unsynchronised.
     - medium
     - nsel passes two flops and must hold its new value for a few cycles before the logic acts on it, 3 included. Every exit from LOCKED other than a disable sets LOL.
     - *Not yet.* Taken with the crossings and mode changes. Planned: a logic case with a one-cycle 11 between 01 and 10.
   * - 34
     - With mismatch the injected cycle misses its 4 ps limit. The worst of 30 seeds is 5.12, 6.76 and 4.85 ps at tt, ss and ff (offset bench, ``signoff sim`` runs, schematic block runs in the model). The PFD's two- to four-fin devices spread it by 1.8 to 2.4 ps (one sigma), against 0.3 to 0.6 ps for the mux, refbuf and pump, so about one part in a few would miss the row on silicon.
     - high
     - A matched PFD. Its inputs are buffered so that only the first device sees the ring's slow edge, its gates, latches and reset logic are widened, and its hit arbiter is sized for mismatch.
     - *Not yet.* Taken with the matched PFD. Planned: the offset bench at every corner with 30 seeds, reading the hit flag on every seed.
   * - 35
     - The matched PFD that met the offset row (3.80, 3.26 and 3.22 ps at tt, ss and ff) no longer counts a reference that is already high when its gates open. With the ring 59.7 ps late the model bench's charge run gave -2.97 fC, a dn pulse of a whole window, where the PFD in the tree gives +2.29 fC, so a late ring would be pushed later still (see the note on PFD mismatch).
     - high
     - The matched PFD counts a reference that is high at the opening, with the clear and the sel delay retimed together, and outw still rises through the hit flag. Its larger inputs load the ring node and ref_pfd, so ref_inj gets an identical dummy load, because a load ratio of 2 on a 5 ps edge would skew refbuf by about 1.6 ps. The bands, the sel windows and the capture are then checked again. The hit arbiter's seeded check first finds each seed's decision point, because a reference placed 7 to 14 ps from it cannot flip the arbiter.
     - *Not yet.* Taken with the matched PFD. Planned: the model bench's charge run with one sign on each side, ``pfd_late_pull`` and ``pfd_outw_outside`` at every corner, and the ``loop`` bench.
   * - 36
     - The loop's deterministic jitter rose from 0.85, 1.03 and 1.83 ps in the clean-clone run of 1e45eee to 1.44, 1.26 and 2.58 ps in the run of 4dbeacf at tt, ss and ff, and the settled error by up to 0.7 ps. No row failed, and the README still gave the earlier figures. In between, the hit flag loaded the PFD's gated nodes and the counter took its window-opening inverter on tap.
     - medium
     - Every change to a block on the injected cycle's paths is held to the plan's offset budget, and the README and datasheet give the figures of the final clean-clone run.
     - *Not yet.* Taken with the matched PFD. Planned: the ``loop`` bench's dj and injected-cycle figures at every corner, with the cause of the rise in a failure note.
   * - 37
     - The specification gives the loop bandwidth as about 8 MHz and under a tenth of the reference, and no row held it. The model's β at N = 16 (0.17, 0.24 and 0.42 at ss, tt and ff) puts the -3 dB point of the sampled loop near 7, 11 and 22 MHz, close to 25 MHz at ff, and β moves with the band that each N locks on. The pump current follows 1/R² and the loop capacitor follows cscale, so at ss with fast passives β may reach about 0.57 (36 MHz), and over the crossings of the passives it spans more than 4 to 1. The shortcut β·f_ref/2π would read 22.8 MHz there and pass.
     - high
     - Two rows on the exact -3 dB point of the sampled loop: the largest bandwidth over N = 12, 16 and 20 at most 25 MHz at every corner, and N = 16 at tt within 4 to 12 MHz. β comes from the model's own step response at each N's code, with the steepest period slope over vmon's band, and is held against the formula. The crossings are run too, and a spread of β that breaks the limit there is a design fault, to be fixed (for example with a pump current that follows the passives) or listed.
     - The ``bandwidth`` bench (``loop_bandwidth``, ``loop_bandwidth_typical``) at every corner, met in the clean-clone run of b70a26e (largest 10.9, 7.9 and 14.9 MHz at tt, ss and ff; 10.4 MHz at N = 16 and tt), and at the four crossings in ``make crossings``. The ``loop`` bench prints the β that its transistor settling run shows beside the model's (``beta_transistor``, ``beta_model``). The figures go in the datasheet's section on loop dynamics.
   * - 38
     - The faults stage took 17.6 of the 45.6 minutes of a clean-clone run, because the fault that must move a model row reran the whole model bench at three corners. The capture and ramp benches repeated the model bench's capture and block runs.
     - medium
     - The model fault is aimed at the bandwidth row at tt. Its β comes from the model's own step response on parameters built with the model bench's code, so the fault still moves a model row. The model bench prints the capture rows from the capture runs it already makes, as soon as they finish, so that a later failure in the bench cannot hide them, and the capture bench is gone. The ramp rows stay in the ramp bench, because the locked rows ``temperature_ramp`` and ``ramp_band_moves`` read figures of a bench named ramp, and that bench still repeats the model bench's block runs at the corner's own temperature.
     - The faults stage reruns only the ``bandwidth`` bench at tt for the model fault, and the ``model`` bench prints ``capture_min`` and the reach rows at N = 12, 16 and 20. In the clean-clone run of b70a26e the faults stage took 287 s (11.6 CPU minutes, 4 of 4 caught) and the whole run 293.5 CPU minutes and 42.6 minutes on 8 cores, against 200 CPU minutes (``run_time`` open); the run-time note gives each bench's CPU minutes and time points at each corner.
   * - 39
     - The search ends on whichever code counts nearest the target with vctrl preset at vdd/2, so the ring can start on either side, and the room to pull in is only the half of the window on one side, 82.5 mV at 0.665 V or 5 to 6.6 % of frequency. A search that adds margin toward fast codes overshoots it where the fast bands are wide. At ss and -40 °C it took code 5, 8.39 % fast, and the loop locked at 0.212 V, below the window (clean-clone run of 058d3d8, see the note on the band search margin checks). The model bench's own residuals show that the slow side is common, -1.18 % at N = 16 at tt and -2.29 % at ss.
     - high
     - vctrl is preset near the fast end of the window (about 0.6 vdd) for the search and for acquisition, and the search takes the slowest code that its count proves fast there. Every start is then early, where the mux stalls the ring onto the reference, and the loop pulls in across the whole window. A row holds vctrl at lock inside the window at every N and corner.
     - *Not yet.* Taken with acquisition. Planned: the model from reset at every N and corner, printing the residual's sign and vctrl at lock, and the transistor acquisition run from that preset.
   * - 40
     - In transistor runs at N = 20 made outside the benches, a ring 1 % slow at tt starts 0.2 T late. The mux cuts its edge in flight to a 0.33 V runt, and for 23 windows sel then opens in the ring's low phase, so no ring edge falls inside it and each window stretches a cycle to 306 to 321 ps. Twelve reference periods hold other than 20 cycles, the error swings to -252 ps, and the lock rule is met at period 97. The model captures at once (a 246 ps gap), because its capture curve is measured over ±0.14 T and extended beyond. At ss, rings 2.0 and 2.5 % slow go 16 and 24 injections uncaptured with peaks of 209 and 405 ps, while the model follows within 2 to 3 injections. The hit flag keeps outw high on every uncaptured window, so the lock rule is met 40 to 72 periods after capture. At ss the search's code 0 is 0.74 % slow on the core's own tuning ramp against 1.02 % fast in the band table.
     - high
     - Every acquisition starts early (row 39), and the band table follows the core (``band_fit``), so the start has the right sign. A start outside the measured capture range is outside the model, which counts it and fails instead of extending the curve. The datasheet states the fabric clock before lock, with cycles of other than N periods while outw is high.
     - *Not yet.* Taken with acquisition. Planned: the transistor acquisition run at N = 20 from both signs, printing uncaptured windows, slipped periods, the lock-rule period and the model's figures, in CI at ss and as a make target at every corner.
   * - 41
     - en rose a cycle before the ring's launch, so DN ran through the counter's hold and no corner locked from reset.
     - high
     - en rises at the launch, and the model holds the ring likewise.
     - ``acquire`` and ``model`` benches, every corner.

Changes to the plan
-------------------

Four changes to blocks were made during the design and were read against the same cases.

- The select counter takes a second clock input, ``tap``, the output of the first delay stage, and times both sel edges from it (row 13). The delay line gained the ``tap`` port.
- The injection mux is a pair of tri-state inverters instead of an AOI gate, because the AOI's pull-up strength depended on the unselected reference and moved the ring period by 4 to 7 ps at f_ref. The ports and the glitch-free handover at both sel edges are unchanged.
- The pump's master leg carries 40 µA in four unit legs so that the mirror gate lines settle within 200 ns of power-up. The settling bench ``pump_settle`` covers it.
- The trim is 32 equal long slvt units (l = 400 nm, 3 fins), eight a stage, each with its own gate, in place of five binary devices a stage. A new block, ``trimdrv``, slews each gate through 2.2 MΩ and 1 pF, and the logic's new output trim_fast closes a bypass across every resistor except in drift tracking. The stage's base and fine devices were cut to 1 and 3 fins so that the units set enough of the falling edge for each half of the range to cover the drift. A ring late by T/8 at an injection is now pulled past the reference by up to 0.07 T, which the capture run and the model follow (see the note on the capture run).
