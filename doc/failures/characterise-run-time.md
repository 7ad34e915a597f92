# Block characterisation over its run-time budget

The model and ramp benches both call the block characterisation, each within 5 CPU minutes a corner. One call took 7.8 to 9.0 CPU minutes at the corner temperature and 10.3 minutes with three temperatures. Our own runs (bands, trim, charge and pump) took 4.0 to 6.4 minutes of that, and the capture and vmon characterisations the rest.

**Cause.** The charge run simulated 15 injections 1 ns apart with the whole delay line driving the ring node, at a 2 ps step (1 ps at ff). The band table held 30 ring segments a temperature, and the trim run five codes.

**Fix.**

- The ring node is driven by a copy of the last two delay line stages, taken from the netlist with their bank switches and complement inverters, instead of the whole line. The copy keeps the node's own edge (20 to 80 % rise within 0.2 ps of the full line at tt).
- The charge run places 13 injections 0.8 ns apart. The pump has delivered all but a few aC of an injection 0.2 ns after the ring edge, and the last 20 % of every period still holds under 1 % of the largest charge.
- The band table samples codes 0, 8, 32 and 63 at the same five vctrl points. The trim run measures codes 0, 32 and 63, where the ratio at 16 and 48 lies within 0.1 % of the line.
- Every run checks the band table against the period the trim run measures at the chosen band. The miss is printed as `band_miss_pct`.

The own runs now take the CPU seconds below (characterise bench, schematic, one core on a shared machine, so single figures vary by about 20 %).

| Corner | Temperatures | Before | After |
|--------|--------------|--------|-------|
| tt | 25 °C | 238 | 163 to 186 |
| ss | 125 °C | 289 | 241 |
| ff | -40 °C | 382 | 321 |
| tt | -40, 25 and 125 °C | 451 | 293 |

This is still over the 90 s a corner that the two benches need. At ff the charge run stalls at the 2 ps step and is rerun at 1 ps, which costs 57 s plus 156 s.

We tried a 4 ps step for the band runs. It did not stall at tt but saved only 8 s of 36 s and lengthened the fastest band by 0.47 %, so the runs keep the 2 ps step. The model load costs well under a second a deck, so the three temperatures gain nothing from sharing one ngspice process.
