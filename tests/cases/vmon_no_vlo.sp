vmon bench waveforms without vlo
* vctrl rises 2 mV a reference period from 0.40 to 0.44 V and falls back. vhi goes high after the
* falling clock edge at 44 ns and low after the one at 124 ns (0.421 V rising, 0.419 V falling);
* vlo goes low after the falling edge at 24 ns and high after the one at 140 ns (0.411 V both ways).
vsup vdd 0 0.7
rload vdd 0 70k
vclk ref_clk 0 pulse(0 0.7 2n 30p 30p 1.97n 4n)
vctrl vctrl 0 pwl(0 0.40 80n 0.44 160n 0.40)
vhi vhi 0 pwl(0 0 44.07n 0 44.09n 0.7 124.07n 0.7 124.09n 0)
vlo vlo 0 pwl(0 0.7 24.07n 0.7 24.09n 0 140.07n 0 140.09n 0.7)
.save v(vctrl) v(ref_clk) v(vhi) i(vsup)
.tran 10p 150n 0 10p
.end
