pfd bench: phase steps of the ring against the reference inside a sel window at 4 GHz

.options method=trap
.param tedge=20p tring=250p twin=62.5p t1=0.5n t2=4.5n thigh=2n

* The supply ramps up from zero because the latches leave the operating point ambiguous.
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0

* DRIVERS
* Kit devices in a deck take the N prefix of the OSDI models themselves.
.subckt drive vdd vss in out
NMp1 mid in vdd vdd pmos_rvt l=20n nfin=3
NMn1 mid in vss vss nmos_rvt l=20n nfin=3
NMp2 out mid vdd vdd pmos_rvt l=20n nfin=3
NMn2 out mid vss vss nmos_rvt l=20n nfin=3
.ends drive

* ONE CASE
* Two comparisons, at t1 and t2, one reference period apart and both on ring rising edges. The ring
* runs at 4 GHz and sel is placed on the ring, a quarter period either side of its rising edge, as
* the counter places it. The reference edge sits at ring minus err, so err > 0 means the ring is
* late. The first comparison has the opposite sign so that both flags must change. Keep the full
* period between them, because with 1.75 ns the pulse widths moved by 0.1 ps at ss.
.subckt case vdd vss en up dn early outw gref gring ring_in ref_in err1=0 err2=0
vring ring_s 0 pulse(0 {vdd} {tring-tedge/2} {tedge} {tedge} {tring/2-tedge} {tring})
vsel sel_s 0 pwl(0 0 {t1-twin-tedge/2} 0 {t1-twin+tedge/2} {vdd} {t1+twin-tedge/2} {vdd}
+ {t1+twin+tedge/2} 0 {t2-twin-tedge/2} 0 {t2-twin+tedge/2} {vdd} {t2+twin-tedge/2} {vdd}
+ {t2+twin+tedge/2} 0)
vref ref_s 0 pwl(0 0 {t1-err1-tedge/2} 0 {t1-err1+tedge/2} {vdd} {t1+thigh-tedge/2} {vdd}
+ {t1+thigh+tedge/2} 0 {t2-err2-tedge/2} 0 {t2-err2+tedge/2} {vdd} {t2+thigh-tedge/2} {vdd}
+ {t2+thigh+tedge/2} 0)
xdring vdd vss ring_s ring_in drive
xdref vdd vss ref_s ref_in drive
xdsel vdd vss sel_s sel drive
xpfd vdd vss ref_in ring_in sel en up upb dn dnb early outw pfd

* Pump steering switch gates, 24 fins each, with their channels at the window centre
NMpsw vc upb vc vdd pmos_lvt l=20n nfin=24
NMpdump vc up vc vdd pmos_lvt l=20n nfin=24
NMnsw vc dn vc vss nmos_lvt l=20n nfin=24
NMndump vc dnb vc vss nmos_lvt l=20n nfin=24
vc vc 0 0.35
cearly early 0 0.5f
coutw outw 0 0.5f
.ends case

* CASES
xm40 vdd vss vdd up_m40 dn_m40 early_m40 outw_m40 gf_m40 gr_m40 ri_m40 rf_m40 case err1=40p err2=-40p
xm10 vdd vss vdd up_m10 dn_m10 early_m10 outw_m10 gf_m10 gr_m10 ri_m10 rf_m10 case err1=40p err2=-10p
xz   vdd vss vdd up_z   dn_z   early_z   outw_z   gf_z   gr_z   ri_z   rf_z   case err1=40p err2=0
xp10 vdd vss vdd up_p10 dn_p10 early_p10 outw_p10 gf_p10 gr_p10 ri_p10 rf_p10 case err1=-40p err2=10p
xp40 vdd vss vdd up_p40 dn_p40 early_p40 outw_p40 gf_p40 gr_p40 ri_p40 rf_p40 case err1=-40p err2=40p

* Reference 10 ps after sel falls, so only the ring edge is compared
xmiss vdd vss vdd up_ms dn_ms early_ms outw_ms gf_ms gr_ms ri_ms rf_ms case err1=0 err2={-twin-10p}

* Reference high 20 ps before sel rises, as for a ring that has drifted late
xlate vdd vss vdd up_lt dn_lt early_lt outw_lt gf_lt gr_lt ri_lt rf_lt case err1=0 err2={twin+20p}

* en low with a late ring
xoff vdd vss 0 up_off dn_off early_off outw_off gf_off gr_off ri_off rf_off case err1=0 err2=40p

* The run ends when the flags have settled after the second comparison.
.tran 0.5p 4.85n 0 2p

* PULSE WIDTHS
.meas tran up_m40 trig v(up_m40) val={vdd/2} rise=1 td={t2-0.5n} targ v(up_m40) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_m40 trig v(dn_m40) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_m40) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran up_m10 trig v(up_m10) val={vdd/2} rise=1 td={t2-0.5n} targ v(up_m10) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_m10 trig v(dn_m10) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_m10) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran up_z   trig v(up_z)   val={vdd/2} rise=1 td={t2-0.5n} targ v(up_z)   val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_z   trig v(dn_z)   val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_z)   val={vdd/2} fall=1 td={t2-0.5n}
.meas tran up_p10 trig v(up_p10) val={vdd/2} rise=1 td={t2-0.5n} targ v(up_p10) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_p10 trig v(dn_p10) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_p10) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran up_p40 trig v(up_p40) val={vdd/2} rise=1 td={t2-0.5n} targ v(up_p40) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_p40 trig v(dn_p40) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_p40) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran up_m40_ps param='up_m40*1e12'
.meas tran dn_m40_ps param='dn_m40*1e12'
.meas tran up_m10_ps param='up_m10*1e12'
.meas tran dn_m10_ps param='dn_m10*1e12'
.meas tran up_p10_ps param='up_p10*1e12'
.meas tran dn_p10_ps param='dn_p10*1e12'
.meas tran up_p40_ps param='up_p40*1e12'
.meas tran dn_p40_ps param='dn_p40*1e12'
.meas tran reset_ps param='(up_z+dn_z)/2*1e12'

* GATING SKEW
.meas tran t_gref  when v(xz.xpfd.gref)={vdd/2} fall=1 td={t2-0.5n}
.meas tran t_gring when v(xz.xpfd.gring)={vdd/2} fall=1 td={t2-0.5n}
.meas tran t_ref   when v(rf_z)={vdd/2} rise=1 td={t2-0.1n}
.meas tran t_ring  when v(ri_z)={vdd/2} rise=1 td={t2-0.1n}
.meas tran gate_skew_ps param='((t_gring-t_ring)-(t_gref-t_ref))*1e12'

* FLAGS
.meas tran v_early_m40 find v(early_m40) at={t2+0.3n}
.meas tran v_early_m10 find v(early_m10) at={t2+0.3n}
.meas tran v_early_p10 find v(early_p10) at={t2+0.3n}
.meas tran v_early_p40 find v(early_p40) at={t2+0.3n}
.meas tran v_outw_m40  find v(outw_m40)  at={t2+0.3n}
.meas tran v_outw_m10  find v(outw_m10)  at={t2+0.3n}
.meas tran v_outw_z    find v(outw_z)    at={t2+0.3n}
.meas tran v_outw_p10  find v(outw_p10)  at={t2+0.3n}
.meas tran v_outw_p40  find v(outw_p40)  at={t2+0.3n}
.meas tran v_early_m40_1 find v(early_m40) at={t1+1.5n}
.meas tran v_outw_m10_1  find v(outw_m10)  at={t1+1.5n}

* DRIVE CROSSINGS
.meas tran t_up_r  when v(up_z)={vdd/2}       rise=1 td={t2-0.1n}
.meas tran t_upb_f when v(xz.upb)={vdd/2}     fall=1 td={t2-0.1n}
.meas tran t_up_f  when v(up_z)={vdd/2}       fall=1 td={t2-0.1n}
.meas tran t_upb_r when v(xz.upb)={vdd/2}     rise=1 td={t2-0.1n}
.meas tran t_dn_r  when v(dn_z)={vdd/2}       rise=1 td={t2-0.1n}
.meas tran t_dnb_f when v(xz.dnb)={vdd/2}     fall=1 td={t2-0.1n}
.meas tran cross_up_ps param='max(abs(t_up_r-t_upb_f),abs(t_up_f-t_upb_r))*1e12'
.meas tran cross_dn_ps param='abs(t_dn_r-t_dnb_f)*1e12'

* MISSED REFERENCE AND ENABLE
.meas tran miss_dn trig v(dn_ms) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_ms) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran miss_up_v max v(up_ms) from={t2-0.5n} to={t2+0.3n}
.meas tran off_up_v max v(up_off) from=0.5n to={t2+0.3n}
.meas tran off_dn_v max v(dn_off) from=0.5n to={t2+0.3n}
.meas tran v_early_ms find v(early_ms) at={t2+0.3n}
.meas tran v_outw_ms  find v(outw_ms)  at={t2+0.3n}
.meas tran miss_dn_ps param='miss_dn*1e12'

* REFERENCE HIGH AT OPENING
.meas tran up_late trig v(up_lt) val={vdd/2} rise=1 td={t2-0.5n} targ v(up_lt) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran dn_late trig v(dn_lt) val={vdd/2} rise=1 td={t2-0.5n} targ v(dn_lt) val={vdd/2} fall=1 td={t2-0.5n}
.meas tran late_pull_ps param='(up_late-dn_late)*1e12'
.meas tran v_outw_late find v(outw_lt) at={t2+0.3n}
.meas tran v_outw_late_1 find v(outw_lt) at={t1+1.5n}
.meas tran outw_inside_v param='max(max(v_outw_m10,v_outw_z),v_outw_p10)'
.meas tran outw_outside_v param='min(min(v_outw_m40,v_outw_p40),min(v_outw_late,v_outw_ms))'

.end
