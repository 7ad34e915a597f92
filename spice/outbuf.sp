.subckt outbuf vdd vss in out wire=0.15f

* TAPER
* The first stage is kept at two fins because it hangs on the ring node.
Mp1 o1 in vdd vdd pmos_rvt l=20n nfin=2
Mn1 o1 in vss vss nmos_rvt l=20n nfin=2      ; equal P and N fins keep the duty near 50 %
Mp2 o2 o1 vdd vdd pmos_rvt l=20n nfin=8      ; fan-out 4 from here to the spine
Mn2 o2 o1 vss vss nmos_rvt l=20n nfin=8
Mp3 o3 o2 vdd vdd pmos_rvt l=20n nfin=36
Mn3 o3 o2 vss vss nmos_rvt l=20n nfin=36
Mp4 out o3 vdd vdd pmos_rvt l=20n nfin=144   ; 50 fF spine in under 20 ps at ss
Mn4 out o3 vss vss nmos_rvt l=20n nfin=144

* WIRE LOADS
cw_o1  o1  vss {wire*cscale}
cw_o2  o2  vss {wire*cscale}
cw_o3  o3  vss {wire*cscale}
cw_out out vss {wire*cscale}
.ends outbuf
