.subckt vmon vdd vss vctrl clk vhi vlo wire=0.15f

* THRESHOLD DIVIDER
* Taps at 0.586 and 0.414 of vdd. Only the ratio matters, so rscale moves the current and not the thresholds.
rtop vdd ref_hi {83k*rscale}
rmid ref_hi ref_lo {34.5k*rscale}
rbot ref_lo vss {83k*rscale}
* The divider taps take the Miller kick of the comparators' output-side gates
cref_hi ref_hi vss {5f*cscale}
cref_lo ref_lo vss {5f*cscale}

* BIAS
* About 2 uA, set by vdd less one gate voltage across the resistor
rbias vdd nbias {190k*rscale}
Mbias nbias nbias vss vss nmos_lvt l=400n nfin=16

* UPPER COMPARATOR
* vctrl drives the diode side of both first stages, whose drain hardly moves, so the output swing
* never couples back onto the loop capacitor. The tap takes the output-side gate instead.
* Offset sigma is 2.1 mV for each input device (20 fins at 200 nm) and 2.4 mV for each load (8 fins at
* 400 nm, about half the input gm), 3.4 mV at the input in all, so 3 sigma stays 9 mV inside the window at ff.
Mhtail htail nbias vss vss nmos_lvt l=400n nfin=32         ; 4 uA
Mhin hdio vctrl htail vss nmos_slvt l=200n nfin=20         ; slvt, so the tail keeps its headroom down to 0.27 V
Mhref hout1 ref_hi htail vss nmos_slvt l=200n nfin=20
Mhdio hdio hdio vdd vdd pmos_lvt l=400n nfin=8
Mhld hout1 hdio vdd vdd pmos_lvt l=400n nfin=8
Mhsrc hout2 hout1 vdd vdd pmos_lvt l=400n nfin=8           ; same as the load, so hout2 balances at 2 uA
Mhsnk hout2 nbias vss vss nmos_lvt l=400n nfin=16
* Long devices hold the shoot-through under 0.5 uA while vctrl sits on the threshold
Mhbufp hd hout2 vdd vdd pmos_rvt l=100n nfin=1
Mhbufn hd hout2 vss vss nmos_rvt l=100n nfin=1

* LOWER COMPARATOR
Mltail ltail nbias vss vss nmos_lvt l=400n nfin=32
Mlin ldio vctrl ltail vss nmos_slvt l=200n nfin=20
Mlref lout1 ref_lo ltail vss nmos_slvt l=200n nfin=20
Mldio ldio ldio vdd vdd pmos_lvt l=400n nfin=8
Mlld lout1 ldio vdd vdd pmos_lvt l=400n nfin=8
Mlsrc lout2 lout1 vdd vdd pmos_lvt l=400n nfin=8
Mlsnk lout2 nbias vss vss nmos_lvt l=400n nfin=16
Mlbufp ld lout2 vdd vdd pmos_rvt l=100n nfin=1
Mlbufn ld lout2 vss vss nmos_rvt l=100n nfin=1

* CLOCK BUFFERS
* clk_p is the inverted clock, so the flip-flops capture on the falling edge of clk. vhi and vlo then
* move half a period away from the rising edge on which the logic samples them.
Mckp clk_p clk vdd vdd pmos_rvt l=20n nfin=2
Mckn clk_p clk vss vss nmos_rvt l=20n nfin=2
Mcp clk_n clk_p vdd vdd pmos_rvt l=20n nfin=2
Mcn clk_n clk_p vss vss nmos_rvt l=20n nfin=2

* UPPER FLIP-FLOP
* Static master-slave on transmission gates, capturing hd on the rising edge of clk_p
Mhg1n hm clk_n hd vss nmos_rvt l=20n nfin=1
Mhg1p hm clk_p hd vdd pmos_rvt l=20n nfin=1
Mhm1p hmb hm vdd vdd pmos_rvt l=20n nfin=1
Mhm1n hmb hm vss vss nmos_rvt l=20n nfin=1
Mhm2p hmf hmb vdd vdd pmos_rvt l=20n nfin=1
Mhm2n hmf hmb vss vss nmos_rvt l=20n nfin=1
Mhg2n hm clk_p hmf vss nmos_rvt l=20n nfin=1
Mhg2p hm clk_n hmf vdd pmos_rvt l=20n nfin=1
Mhg3n hs clk_p hmb vss nmos_rvt l=20n nfin=1
Mhg3p hs clk_n hmb vdd pmos_rvt l=20n nfin=1
Mhs1p vhi hs vdd vdd pmos_rvt l=20n nfin=2                 ; drives the logic input
Mhs1n vhi hs vss vss nmos_rvt l=20n nfin=2
Mhs2p hsf vhi vdd vdd pmos_rvt l=20n nfin=1
Mhs2n hsf vhi vss vss nmos_rvt l=20n nfin=1
Mhg4n hs clk_n hsf vss nmos_rvt l=20n nfin=1
Mhg4p hs clk_p hsf vdd pmos_rvt l=20n nfin=1

* LOWER FLIP-FLOP
* Both second stages fall as vctrl rises, so vlo is taken from the slave's feedback inverter
Mlg1n lm clk_n ld vss nmos_rvt l=20n nfin=1
Mlg1p lm clk_p ld vdd pmos_rvt l=20n nfin=1
Mlm1p lmb lm vdd vdd pmos_rvt l=20n nfin=1
Mlm1n lmb lm vss vss nmos_rvt l=20n nfin=1
Mlm2p lmf lmb vdd vdd pmos_rvt l=20n nfin=1
Mlm2n lmf lmb vss vss nmos_rvt l=20n nfin=1
Mlg2n lm clk_p lmf vss nmos_rvt l=20n nfin=1
Mlg2p lm clk_n lmf vdd pmos_rvt l=20n nfin=1
Mlg3n ls clk_p lmb vss nmos_rvt l=20n nfin=1
Mlg3p ls clk_n lmb vdd pmos_rvt l=20n nfin=1
Mls1p lq ls vdd vdd pmos_rvt l=20n nfin=1
Mls1n lq ls vss vss nmos_rvt l=20n nfin=1
Mls2p vlo lq vdd vdd pmos_rvt l=20n nfin=2                 ; drives the logic input
Mls2n vlo lq vss vss nmos_rvt l=20n nfin=2
Mlg4n ls clk_n vlo vss nmos_rvt l=20n nfin=1
Mlg4p ls clk_p vlo vdd pmos_rvt l=20n nfin=1

* WIRE LOADS
cw_vctrl  vctrl  vss {wire*cscale}
cw_ref_hi ref_hi vss {wire*cscale}
cw_ref_lo ref_lo vss {wire*cscale}
cw_nbias  nbias  vss {wire*cscale}
cw_htail  htail  vss {wire*cscale}
cw_hdio   hdio   vss {wire*cscale}
cw_hout1  hout1  vss {wire*cscale}
cw_hout2  hout2  vss {wire*cscale}
cw_hd     hd     vss {wire*cscale}
cw_ltail  ltail  vss {wire*cscale}
cw_ldio   ldio   vss {wire*cscale}
cw_lout1  lout1  vss {wire*cscale}
cw_lout2  lout2  vss {wire*cscale}
cw_ld     ld     vss {wire*cscale}
cw_clk_n  clk_n  vss {wire*cscale}
cw_clk_p  clk_p  vss {wire*cscale}
cw_hm     hm     vss {wire*cscale}
cw_hmb    hmb    vss {wire*cscale}
cw_hmf    hmf    vss {wire*cscale}
cw_hs     hs     vss {wire*cscale}
cw_hsf    hsf    vss {wire*cscale}
cw_lm     lm     vss {wire*cscale}
cw_lmb    lmb    vss {wire*cscale}
cw_lmf    lmf    vss {wire*cscale}
cw_ls     ls     vss {wire*cscale}
cw_lq     lq     vss {wire*cscale}
cw_vhi    vhi    vss {wire*cscale}
cw_vlo    vlo    vss {wire*cscale}
.ends vmon
