.subckt dline vdd vss in vctrl coarse5 coarse4 coarse3 coarse2 coarse1 coarse0 trim19 trim18 trim17 trim16 trim15 trim14 trim13 trim12 trim11 trim10 trim9 trim8 trim7 trim6 trim5 trim4 trim3 trim2 trim1 trim0 tap out wire=0.15f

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
* Twice the minimum length for lower flicker noise, sized so the fastest code reaches 5.5 GHz at ss
Mp1 tap in vdd vdd pmos_rvt l=40n nfin=16
Mn1 tap in foot1 vss nmos_rvt l=40n nfin=16
* Only the falling edge is starved. The base device carries most of the foot current so the
* sensitivity to vctrl stays near 0.8 /V at every corner.
Mbase1 foot1 vdd vss vss nmos_rvt l=40n nfin=6
Mfine1 foot1 vctrl vss vss nmos_slvt l=40n nfin=7
* Trim units are long devices so that one unit moves the period by less than 0.25 %
Mtrim1_0 foot1 trim0 vss vss nmos_rvt l=800n nfin=1
Mtrim1_1 foot1 trim1 vss vss nmos_rvt l=800n nfin=2
Mtrim1_2 foot1 trim2 vss vss nmos_rvt l=800n nfin=4
Mtrim1_3 foot1 trim3 vss vss nmos_rvt l=800n nfin=8
Mtrim1_4 foot1 trim4 vss vss nmos_rvt l=800n nfin=16
* Fixed load holds the fastest band near 5.8 GHz at ss and keeps the family near 4.6:1
cf1 tap vss {0.8f*cscale}
* Bank of six binary bits. Each capacitor is one binary weight less the wire and switch load of its
* own node. An unused capacitor is parked at ground because a floating bank node stops the
* operating point from converging at ff.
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
cb1_0 bank1_0 vss {0.05f*cscale}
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
Mbase2 foot2 vdd vss vss nmos_rvt l=40n nfin=6
Mfine2 foot2 vctrl vss vss nmos_slvt l=40n nfin=7
Mtrim2_0 foot2 trim5 vss vss nmos_rvt l=800n nfin=1
Mtrim2_1 foot2 trim6 vss vss nmos_rvt l=800n nfin=2
Mtrim2_2 foot2 trim7 vss vss nmos_rvt l=800n nfin=4
Mtrim2_3 foot2 trim8 vss vss nmos_rvt l=800n nfin=8
Mtrim2_4 foot2 trim9 vss vss nmos_rvt l=800n nfin=16
cf2 stage2 vss {0.8f*cscale}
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
cb2_0 bank2_0 vss {0.05f*cscale}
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
Mbase3 foot3 vdd vss vss nmos_rvt l=40n nfin=6
Mfine3 foot3 vctrl vss vss nmos_slvt l=40n nfin=7
Mtrim3_0 foot3 trim10 vss vss nmos_rvt l=800n nfin=1
Mtrim3_1 foot3 trim11 vss vss nmos_rvt l=800n nfin=2
Mtrim3_2 foot3 trim12 vss vss nmos_rvt l=800n nfin=4
Mtrim3_3 foot3 trim13 vss vss nmos_rvt l=800n nfin=8
Mtrim3_4 foot3 trim14 vss vss nmos_rvt l=800n nfin=16
cf3 stage3 vss {0.8f*cscale}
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
cb3_0 bank3_0 vss {0.05f*cscale}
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
Mbase4 foot4 vdd vss vss nmos_rvt l=40n nfin=6
Mfine4 foot4 vctrl vss vss nmos_slvt l=40n nfin=7
Mtrim4_0 foot4 trim15 vss vss nmos_rvt l=800n nfin=1
Mtrim4_1 foot4 trim16 vss vss nmos_rvt l=800n nfin=2
Mtrim4_2 foot4 trim17 vss vss nmos_rvt l=800n nfin=4
Mtrim4_3 foot4 trim18 vss vss nmos_rvt l=800n nfin=8
Mtrim4_4 foot4 trim19 vss vss nmos_rvt l=800n nfin=16
cf4 out vss {0.8f*cscale}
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
cb4_0 bank4_0 vss {0.05f*cscale}
cw_out out vss {wire*cscale}
cw_foot4 foot4 vss {wire*cscale}
cw_bank4_5 bank4_5 vss {wire*cscale}
cw_bank4_4 bank4_4 vss {wire*cscale}
cw_bank4_3 bank4_3 vss {wire*cscale}
cw_bank4_2 bank4_2 vss {wire*cscale}
cw_bank4_1 bank4_1 vss {wire*cscale}
cw_bank4_0 bank4_0 vss {wire*cscale}
.ends dline
