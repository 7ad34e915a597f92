characterise charge case: ideal pins and a known pump current into a held vctrl

* PINS
* Periods of 1.25 ns from 0.5 ns, the first idle. Ring edges mid-period with sel a quarter ring period
* either side, the reference 20 ps before, 10 ps after and 5 ps before the ring, and the mux's
* reference 0.4 ps after the PFD's.
vring ring 0 pwl(0.0p 0 865.0p 0 885.0p 0.7 990.0p 0.7 1010.0p 0 1115.0p 0 1135.0p 0.7 1240.0p 0.7 1260.0p 0
+ 2115.0p 0 2135.0p 0.7 2240.0p 0.7 2260.0p 0 2365.0p 0 2385.0p 0.7 2490.0p 0.7 2510.0p 0
+ 3365.0p 0 3385.0p 0.7 3490.0p 0.7 3510.0p 0 3615.0p 0 3635.0p 0.7 3740.0p 0.7 3760.0p 0
+ 4615.0p 0 4635.0p 0.7 4740.0p 0.7 4760.0p 0 4865.0p 0 4885.0p 0.7 4990.0p 0.7 5010.0p 0)
vsel sel 0 pwl(0.0p 0 2302.5p 0 2322.5p 0.7 2427.5p 0.7 2447.5p 0 3552.5p 0 3572.5p 0.7 3677.5p 0.7 3697.5p 0
+ 4802.5p 0 4822.5p 0.7 4927.5p 0.7 4947.5p 0)
vref ref_pfd 0 pwl(0.0p 0 1115.0p 0 1135.0p 0.7 1740.0p 0.7 1760.0p 0 2345.0p 0 2365.0p 0.7 2970.0p 0.7 2990.0p 0
+ 3625.0p 0 3645.0p 0.7 4250.0p 0.7 4270.0p 0 4860.0p 0 4880.0p 0.7 5485.0p 0.7 5505.0p 0)
vrefinj ref_inj 0 pwl(0.0p 0 1115.4p 0 1135.4p 0.7 1740.4p 0.7 1760.4p 0 2345.4p 0 2365.4p 0.7 2970.4p 0.7 2990.4p 0
+ 3625.4p 0 3645.4p 0.7 4250.4p 0.7 4270.4p 0 4860.4p 0 4880.4p 0.7 5485.4p 0.7 5505.4p 0)
voutw outw 0 pwl(0.0p 0 2465.0p 0 2485.0p 0.7 3715.0p 0.7 3735.0p 0)
* The gates open 10 ps after sel, the window flip-flop samples 60 ps after each ring edge, and
* every reference is counted after arm.
vseld xpfd.sel_d 0 pwl(0.0p 0 2312.5p 0 2332.5p 0.7 2437.5p 0.7 2457.5p 0 3562.5p 0 3582.5p 0.7 3687.5p 0.7 3707.5p 0
+ 4812.5p 0 4832.5p 0.7 4937.5p 0.7 4957.5p 0)
vclkp xpfd.clk_p 0 pwl(0.0p 0 2425.0p 0 2445.0p 0.7 2525.0p 0.7 2545.0p 0 3675.0p 0 3695.0p 0.7 3775.0p 0.7 3795.0p 0
+ 4925.0p 0 4945.0p 0.7 5025.0p 0.7 5045.0p 0)
vhit xpfd.hit 0 0.7

* PUMP
* 40 uA between the two edges, into vctrl with the ring late, on top of a 1 nA leak
ipump 0 vctrl pwl(0.0p 0 2354.5p 0 2355.5p 4e-05 2374.5p 4e-05 2375.5p 0 3624.5p 0 3625.5p -4e-05 3634.5p -4e-05
+ 3635.5p 0 4869.5p 0 4870.5p 4e-05 4874.5p 4e-05 4875.5p 0)
ileak 0 vctrl 1n
vhold vctrl 0 0.35

.tran 1p 5.5n 0 1p
.end
