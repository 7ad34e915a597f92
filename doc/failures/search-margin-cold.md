# Band search margin checks and the trim at ss and -40 °C

We tried a band search that ends with margin checks toward faster codes, so that the ring starts early at every corner and N. After the successive approximation it summed four 32-cycle gates at the code found and stepped one code faster until the sum reached 132 pulses, which proves the ring more than 2.34 % fast.

**Failure.** The clean-clone run of 058d3d8 missed trim_move_error at ss, 11.65 ps against 4 ps. The ramp bench searches at -40 °C and N = 16 at ss. There code 6 counted under 132 in its four gates, so the search took code 5, which runs 8.39 % fast. The loop then locks at vctrl 0.212 V, below the 0.25 V end of the control window, and one of the model's stress moves at that code (trim 16 to 15 at 125 °C) gave 11.65 ps. The ramp's own moves stayed at 1.54 ps and no lock dropped. The same run missed search_fast_side at ss, because at N = 20 the search ends at code 0, which with the band table at the whole core's loads is only 1.02 % fast.

**Cause.** Where the fast bands are wide the residual reaches the margin plus one band step, and at ss cold that is more than the trim and vctrl can take without leaving the control window.

**Fix.** The margin checks were taken out again, so the search ends as before on whichever neighbour's count is nearer the target. Leaving the ring on its fast side stays open in `signoff/pending`. It needs a margin sized to the band table's present error (under a tenth of a band since the table is taken at the whole core's loads, against about 2.2 % when the checks were sized), a residual that the trim can take at every corner, and more reach in the fastest band at ss for N = 20.

The same clean-clone run missed band_fit at every corner (0.27 to 0.41 band), because the counter's new window-opening inverter on tap was not in the band run's copy of the ring's loads. A copy that holds it and the window pull-down that it drives stalled ngspice at ff in the band pilot (timestep too small on xmux.selb), so the row stays open in `signoff/pending`.
