.subckt dline vdd vss in vctrl coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 gate31 gate30 gate29 gate28 gate27 gate26 gate25 gate24 gate23 gate22 gate21 gate20 gate19 gate18 gate17 gate16 gate15 gate14 gate13 gate12 gate11 gate10 gate9 gate8 gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 tap out wire=0.15f

* COARSE COMPLEMENTS
Mcbp5 coarseb5 coarse5 vdd vdd pmos_rvt l=20n nfin=2
Mcbn5 coarseb5 coarse5 vss vss nmos_rvt l=20n nfin=2
Mcbp4 coarseb4 coarse4 vdd vdd pmos_rvt l=20n nfin=2
Mcbn4 coarseb4 coarse4 vss vss nmos_rvt l=20n nfin=2
Mcbp3 coarseb3 coarse3 vdd vdd pmos_rvt l=20n nfin=2
Mcbn3 coarseb3 coarse3 vss vss nmos_rvt l=20n nfin=2
Mcbp2 coarseb2 coarse2 vdd vdd pmos_rvt l=20n nfin=2
Mcbn2 coarseb2 coarse2 vss vss nmos_rvt l=20n nfin=2
Mcbp1 coarseb1 coarse1 vdd vdd pmos_rvt l=20n nfin=2
Mcbn1 coarseb1 coarse1 vss vss nmos_rvt l=20n nfin=2
Mcbp0 coarseb0 coarse0 vdd vdd pmos_rvt l=20n nfin=2
Mcbn0 coarseb0 coarse0 vss vss nmos_rvt l=20n nfin=2
cw_coarseb5 coarseb5 vss {wire*cscale}
cw_coarseb4 coarseb4 vss {wire*cscale}
cw_coarseb3 coarseb3 vss {wire*cscale}
cw_coarseb2 coarseb2 vss {wire*cscale}
cw_coarseb1 coarseb1 vss {wire*cscale}
cw_coarseb0 coarseb0 vss {wire*cscale}

* STAGE 1
* Twice the minimum length for lower flicker noise, sized so the fastest code reaches 5 GHz at ss
Mp1 tap in vdd vdd pmos_rvt l=40n nfin=16
Mn1 tap in foot1 vss nmos_rvt l=40n nfin=16
* Only the falling edge is starved, and the foot is kept weak so that it sets most of the fall.
* At mid trim the units carry about half the foot current. That puts the vctrl sensitivity near
* 0.8 /V and lets 16 units move the period by about 20 % either way, more than the ring drifts
* from -40 to 125 C. The single base fin keeps code 0 running at the low end of vctrl.
Mbase1 foot1 vdd vss vss nmos_rvt l=40n nfin=1
Mfine1 foot1 vctrl vss vss nmos_slvt l=40n nfin=3
* Trim units are equal long slvt devices, one gate each, so every move switches one unit.
* Unit j sits in stage j mod 4. The low threshold spreads the unit's effect over most of the
* gate swing, so a slewed gate changes the period about as slowly falling as rising.
Mtrim1_0 foot1 gate0 vss vss nmos_slvt l=400n nfin=3
Mtrim1_1 foot1 gate4 vss vss nmos_slvt l=400n nfin=3
Mtrim1_2 foot1 gate8 vss vss nmos_slvt l=400n nfin=3
Mtrim1_3 foot1 gate12 vss vss nmos_slvt l=400n nfin=3
Mtrim1_4 foot1 gate16 vss vss nmos_slvt l=400n nfin=3
Mtrim1_5 foot1 gate20 vss vss nmos_slvt l=400n nfin=3
Mtrim1_6 foot1 gate24 vss vss nmos_slvt l=400n nfin=3
Mtrim1_7 foot1 gate28 vss vss nmos_slvt l=400n nfin=3
* Fixed load kept small, because the weaker foot already slows the fastest band at ss
cf1 tap vss {0.3f*cscale}
* Bank of six binary bits. Each capacitor is one binary weight less the wire and switch load of its
* own node. An unused capacitor is parked at ground because a floating bank node stops the
* operating point from converging at ff.
* Bit 0 is lighter than its weight, because with twice the wire load its node alone made the
* step from code 0 to 1 too large for 20 % overlap at ss.
Mbn1_5 tap coarse5 bank1_5 vss nmos_rvt l=20n nfin=24
Mbp1_5 tap coarseb5 bank1_5 vdd pmos_rvt l=20n nfin=24
Mpark1_5 bank1_5 coarseb5 vss vss nmos_rvt l=20n nfin=1
cb1_5 bank1_5 vss {9.45f*cscale}
Mbn1_4 tap coarse4 bank1_4 vss nmos_rvt l=20n nfin=12
Mbp1_4 tap coarseb4 bank1_4 vdd pmos_rvt l=20n nfin=12
Mpark1_4 bank1_4 coarseb4 vss vss nmos_rvt l=20n nfin=1
cb1_4 bank1_4 vss {4.65f*cscale}
Mbn1_3 tap coarse3 bank1_3 vss nmos_rvt l=20n nfin=6
Mbp1_3 tap coarseb3 bank1_3 vdd pmos_rvt l=20n nfin=6
Mpark1_3 bank1_3 coarseb3 vss vss nmos_rvt l=20n nfin=1
cb1_3 bank1_3 vss {2.25f*cscale}
Mbn1_2 tap coarse2 bank1_2 vss nmos_rvt l=20n nfin=4
Mbp1_2 tap coarseb2 bank1_2 vdd pmos_rvt l=20n nfin=4
Mpark1_2 bank1_2 coarseb2 vss vss nmos_rvt l=20n nfin=1
cb1_2 bank1_2 vss {1.02f*cscale}
Mbn1_1 tap coarse1 bank1_1 vss nmos_rvt l=20n nfin=2
Mbp1_1 tap coarseb1 bank1_1 vdd pmos_rvt l=20n nfin=2
Mpark1_1 bank1_1 coarseb1 vss vss nmos_rvt l=20n nfin=1
cb1_1 bank1_1 vss {0.42f*cscale}
Mbn1_0 tap coarse0 bank1_0 vss nmos_rvt l=20n nfin=2
Mbp1_0 tap coarseb0 bank1_0 vdd pmos_rvt l=20n nfin=2
Mpark1_0 bank1_0 coarseb0 vss vss nmos_rvt l=20n nfin=1
cb1_0 bank1_0 vss {0.02f*cscale}
cw_tap tap vss {wire*cscale}
cw_foot1 foot1 vss {wire*cscale}
cw_bank1_5 bank1_5 vss {wire*cscale}
cw_bank1_4 bank1_4 vss {wire*cscale}
cw_bank1_3 bank1_3 vss {wire*cscale}
cw_bank1_2 bank1_2 vss {wire*cscale}
cw_bank1_1 bank1_1 vss {wire*cscale}
cw_bank1_0 bank1_0 vss {wire*cscale}

* STAGE 2
Mp2 stage2 tap vdd vdd pmos_rvt l=40n nfin=16
Mn2 stage2 tap foot2 vss nmos_rvt l=40n nfin=16
Mbase2 foot2 vdd vss vss nmos_rvt l=40n nfin=1
Mfine2 foot2 vctrl vss vss nmos_slvt l=40n nfin=3
Mtrim2_0 foot2 gate1 vss vss nmos_slvt l=400n nfin=3
Mtrim2_1 foot2 gate5 vss vss nmos_slvt l=400n nfin=3
Mtrim2_2 foot2 gate9 vss vss nmos_slvt l=400n nfin=3
Mtrim2_3 foot2 gate13 vss vss nmos_slvt l=400n nfin=3
Mtrim2_4 foot2 gate17 vss vss nmos_slvt l=400n nfin=3
Mtrim2_5 foot2 gate21 vss vss nmos_slvt l=400n nfin=3
Mtrim2_6 foot2 gate25 vss vss nmos_slvt l=400n nfin=3
Mtrim2_7 foot2 gate29 vss vss nmos_slvt l=400n nfin=3
cf2 stage2 vss {0.3f*cscale}
Mbn2_5 stage2 coarse5 bank2_5 vss nmos_rvt l=20n nfin=24
Mbp2_5 stage2 coarseb5 bank2_5 vdd pmos_rvt l=20n nfin=24
Mpark2_5 bank2_5 coarseb5 vss vss nmos_rvt l=20n nfin=1
cb2_5 bank2_5 vss {9.45f*cscale}
Mbn2_4 stage2 coarse4 bank2_4 vss nmos_rvt l=20n nfin=12
Mbp2_4 stage2 coarseb4 bank2_4 vdd pmos_rvt l=20n nfin=12
Mpark2_4 bank2_4 coarseb4 vss vss nmos_rvt l=20n nfin=1
cb2_4 bank2_4 vss {4.65f*cscale}
Mbn2_3 stage2 coarse3 bank2_3 vss nmos_rvt l=20n nfin=6
Mbp2_3 stage2 coarseb3 bank2_3 vdd pmos_rvt l=20n nfin=6
Mpark2_3 bank2_3 coarseb3 vss vss nmos_rvt l=20n nfin=1
cb2_3 bank2_3 vss {2.25f*cscale}
Mbn2_2 stage2 coarse2 bank2_2 vss nmos_rvt l=20n nfin=4
Mbp2_2 stage2 coarseb2 bank2_2 vdd pmos_rvt l=20n nfin=4
Mpark2_2 bank2_2 coarseb2 vss vss nmos_rvt l=20n nfin=1
cb2_2 bank2_2 vss {1.02f*cscale}
Mbn2_1 stage2 coarse1 bank2_1 vss nmos_rvt l=20n nfin=2
Mbp2_1 stage2 coarseb1 bank2_1 vdd pmos_rvt l=20n nfin=2
Mpark2_1 bank2_1 coarseb1 vss vss nmos_rvt l=20n nfin=1
cb2_1 bank2_1 vss {0.42f*cscale}
Mbn2_0 stage2 coarse0 bank2_0 vss nmos_rvt l=20n nfin=2
Mbp2_0 stage2 coarseb0 bank2_0 vdd pmos_rvt l=20n nfin=2
Mpark2_0 bank2_0 coarseb0 vss vss nmos_rvt l=20n nfin=1
cb2_0 bank2_0 vss {0.02f*cscale}
cw_stage2 stage2 vss {wire*cscale}
cw_foot2 foot2 vss {wire*cscale}
cw_bank2_5 bank2_5 vss {wire*cscale}
cw_bank2_4 bank2_4 vss {wire*cscale}
cw_bank2_3 bank2_3 vss {wire*cscale}
cw_bank2_2 bank2_2 vss {wire*cscale}
cw_bank2_1 bank2_1 vss {wire*cscale}
cw_bank2_0 bank2_0 vss {wire*cscale}

* STAGE 3
Mp3 stage3 stage2 vdd vdd pmos_rvt l=40n nfin=16
Mn3 stage3 stage2 foot3 vss nmos_rvt l=40n nfin=16
Mbase3 foot3 vdd vss vss nmos_rvt l=40n nfin=1
Mfine3 foot3 vctrl vss vss nmos_slvt l=40n nfin=3
Mtrim3_0 foot3 gate2 vss vss nmos_slvt l=400n nfin=3
Mtrim3_1 foot3 gate6 vss vss nmos_slvt l=400n nfin=3
Mtrim3_2 foot3 gate10 vss vss nmos_slvt l=400n nfin=3
Mtrim3_3 foot3 gate14 vss vss nmos_slvt l=400n nfin=3
Mtrim3_4 foot3 gate18 vss vss nmos_slvt l=400n nfin=3
Mtrim3_5 foot3 gate22 vss vss nmos_slvt l=400n nfin=3
Mtrim3_6 foot3 gate26 vss vss nmos_slvt l=400n nfin=3
Mtrim3_7 foot3 gate30 vss vss nmos_slvt l=400n nfin=3
cf3 stage3 vss {0.3f*cscale}
Mbn3_5 stage3 coarse5 bank3_5 vss nmos_rvt l=20n nfin=24
Mbp3_5 stage3 coarseb5 bank3_5 vdd pmos_rvt l=20n nfin=24
Mpark3_5 bank3_5 coarseb5 vss vss nmos_rvt l=20n nfin=1
cb3_5 bank3_5 vss {9.45f*cscale}
Mbn3_4 stage3 coarse4 bank3_4 vss nmos_rvt l=20n nfin=12
Mbp3_4 stage3 coarseb4 bank3_4 vdd pmos_rvt l=20n nfin=12
Mpark3_4 bank3_4 coarseb4 vss vss nmos_rvt l=20n nfin=1
cb3_4 bank3_4 vss {4.65f*cscale}
Mbn3_3 stage3 coarse3 bank3_3 vss nmos_rvt l=20n nfin=6
Mbp3_3 stage3 coarseb3 bank3_3 vdd pmos_rvt l=20n nfin=6
Mpark3_3 bank3_3 coarseb3 vss vss nmos_rvt l=20n nfin=1
cb3_3 bank3_3 vss {2.25f*cscale}
Mbn3_2 stage3 coarse2 bank3_2 vss nmos_rvt l=20n nfin=4
Mbp3_2 stage3 coarseb2 bank3_2 vdd pmos_rvt l=20n nfin=4
Mpark3_2 bank3_2 coarseb2 vss vss nmos_rvt l=20n nfin=1
cb3_2 bank3_2 vss {1.02f*cscale}
Mbn3_1 stage3 coarse1 bank3_1 vss nmos_rvt l=20n nfin=2
Mbp3_1 stage3 coarseb1 bank3_1 vdd pmos_rvt l=20n nfin=2
Mpark3_1 bank3_1 coarseb1 vss vss nmos_rvt l=20n nfin=1
cb3_1 bank3_1 vss {0.42f*cscale}
Mbn3_0 stage3 coarse0 bank3_0 vss nmos_rvt l=20n nfin=2
Mbp3_0 stage3 coarseb0 bank3_0 vdd pmos_rvt l=20n nfin=2
Mpark3_0 bank3_0 coarseb0 vss vss nmos_rvt l=20n nfin=1
cb3_0 bank3_0 vss {0.02f*cscale}
cw_stage3 stage3 vss {wire*cscale}
cw_foot3 foot3 vss {wire*cscale}
cw_bank3_5 bank3_5 vss {wire*cscale}
cw_bank3_4 bank3_4 vss {wire*cscale}
cw_bank3_3 bank3_3 vss {wire*cscale}
cw_bank3_2 bank3_2 vss {wire*cscale}
cw_bank3_1 bank3_1 vss {wire*cscale}
cw_bank3_0 bank3_0 vss {wire*cscale}

* STAGE 4
Mp4 out stage3 vdd vdd pmos_rvt l=40n nfin=16
Mn4 out stage3 foot4 vss nmos_rvt l=40n nfin=16
Mbase4 foot4 vdd vss vss nmos_rvt l=40n nfin=1
Mfine4 foot4 vctrl vss vss nmos_slvt l=40n nfin=3
Mtrim4_0 foot4 gate3 vss vss nmos_slvt l=400n nfin=3
Mtrim4_1 foot4 gate7 vss vss nmos_slvt l=400n nfin=3
Mtrim4_2 foot4 gate11 vss vss nmos_slvt l=400n nfin=3
Mtrim4_3 foot4 gate15 vss vss nmos_slvt l=400n nfin=3
Mtrim4_4 foot4 gate19 vss vss nmos_slvt l=400n nfin=3
Mtrim4_5 foot4 gate23 vss vss nmos_slvt l=400n nfin=3
Mtrim4_6 foot4 gate27 vss vss nmos_slvt l=400n nfin=3
Mtrim4_7 foot4 gate31 vss vss nmos_slvt l=400n nfin=3
cf4 out vss {0.3f*cscale}
Mbn4_5 out coarse5 bank4_5 vss nmos_rvt l=20n nfin=24
Mbp4_5 out coarseb5 bank4_5 vdd pmos_rvt l=20n nfin=24
Mpark4_5 bank4_5 coarseb5 vss vss nmos_rvt l=20n nfin=1
cb4_5 bank4_5 vss {9.45f*cscale}
Mbn4_4 out coarse4 bank4_4 vss nmos_rvt l=20n nfin=12
Mbp4_4 out coarseb4 bank4_4 vdd pmos_rvt l=20n nfin=12
Mpark4_4 bank4_4 coarseb4 vss vss nmos_rvt l=20n nfin=1
cb4_4 bank4_4 vss {4.65f*cscale}
Mbn4_3 out coarse3 bank4_3 vss nmos_rvt l=20n nfin=6
Mbp4_3 out coarseb3 bank4_3 vdd pmos_rvt l=20n nfin=6
Mpark4_3 bank4_3 coarseb3 vss vss nmos_rvt l=20n nfin=1
cb4_3 bank4_3 vss {2.25f*cscale}
Mbn4_2 out coarse2 bank4_2 vss nmos_rvt l=20n nfin=4
Mbp4_2 out coarseb2 bank4_2 vdd pmos_rvt l=20n nfin=4
Mpark4_2 bank4_2 coarseb2 vss vss nmos_rvt l=20n nfin=1
cb4_2 bank4_2 vss {1.02f*cscale}
Mbn4_1 out coarse1 bank4_1 vss nmos_rvt l=20n nfin=2
Mbp4_1 out coarseb1 bank4_1 vdd pmos_rvt l=20n nfin=2
Mpark4_1 bank4_1 coarseb1 vss vss nmos_rvt l=20n nfin=1
cb4_1 bank4_1 vss {0.42f*cscale}
Mbn4_0 out coarse0 bank4_0 vss nmos_rvt l=20n nfin=2
Mbp4_0 out coarseb0 bank4_0 vdd pmos_rvt l=20n nfin=2
Mpark4_0 bank4_0 coarseb0 vss vss nmos_rvt l=20n nfin=1
cb4_0 bank4_0 vss {0.02f*cscale}
cw_out out vss {wire*cscale}
cw_foot4 foot4 vss {wire*cscale}
cw_bank4_5 bank4_5 vss {wire*cscale}
cw_bank4_4 bank4_4 vss {wire*cscale}
cw_bank4_3 bank4_3 vss {wire*cscale}
cw_bank4_2 bank4_2 vss {wire*cscale}
cw_bank4_1 bank4_1 vss {wire*cscale}
cw_bank4_0 bank4_0 vss {wire*cscale}
.ends dline
