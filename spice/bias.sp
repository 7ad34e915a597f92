.subckt bias vdd vss pd ibn_cp vbn vbp vbcn vbcp vbota wire=0.15f

* ibn_cp sinks 40 uA (about eight times the core branch) from the pump's reference diode

* POWER-DOWN CONTROL
Mpdinvp pdb pd vdd vdd pmos_rvt l=20n nfin=2
Mpdinvn pdb pd vss vss nmos_rvt l=20n nfin=2

* CONSTANT-GM CORE
* Both branches run near weak inversion, so I = n*UT*ln(4)/R and the current rises slightly with temperature
Mcore1 vbn vbn vss vss nmos_rvt l=200n nfin=16
Mcore2 vbp vbn ncore vss nmos_rvt l=200n nfin=64    ; K = 4
Rcore ncore vss {10.4k*rscale}
Mload1 vbn vbp vdd vdd pmos_rvt l=200n nfin=32
Mload2 vbp vbp vdd vdd pmos_rvt l=200n nfin=32

* START-UP
* Mkick pulls vbp low while the core is dead. The pull-up is a long weak device so that Msense wins easily once vbn is up.
Mpullup kick pd vdd vdd pmos_sram l=4u nfin=1
Msense kick vbn vss vss nmos_rvt l=200n nfin=16
Mkick vbp kick vss vss nmos_sram l=20n nfin=1
Mkickoff kick pd vss vss nmos_rvt l=20n nfin=1

* PUMP REFERENCE CURRENT
Mibn ibn_cp vbn vss vss nmos_rvt l=200n nfin=134      ; trimmed for I_CP of 40 uA at tt

* OTA TAIL BIAS
Mtailsrc vbota vbp vdd vdd pmos_rvt l=200n nfin=32
Mtaildio vbota vbota vss vss nmos_rvt l=200n nfin=16

* CASCODE GATES
* The series resistors lift each cascode gate about 110 mV past its diode so a matching mirror keeps its drain in saturation
Mcasnsrc vbcn vbp vdd vdd pmos_rvt l=200n nfin=32
Rcasn vbcn ncasn {22k*rscale}
Mcasndio ncasn ncasn vss vss nmos_rvt l=200n nfin=16
Mcaspsnk vbcp vbn vss vss nmos_rvt l=200n nfin=16
Rcasp ncasp vbcp {22k*rscale}
Mcaspdio ncasp ncasp vdd vdd pmos_rvt l=200n nfin=32

* POWER-DOWN CLAMPS
Mpdvbn vbn pd vss vss nmos_rvt l=20n nfin=2
Mpdvbp vbp pdb vdd vdd pmos_rvt l=20n nfin=2
Mpdvbota vbota pd vss vss nmos_rvt l=20n nfin=2
Mpdvbcn vbcn pd vss vss nmos_rvt l=20n nfin=2
Mpdvbcp vbcp pdb vdd vdd pmos_rvt l=20n nfin=2

* WIRE LOADS
cw_pdb pdb vss {wire*cscale}
cw_vbn vbn vss {wire*cscale}
cw_vbp vbp vss {wire*cscale}
cw_ncore ncore vss {wire*cscale}
cw_kick kick vss {wire*cscale}
cw_ibn_cp ibn_cp vss {wire*cscale}
cw_vbota vbota vss {wire*cscale}
cw_vbcn vbcn vss {wire*cscale}
cw_ncasn ncasn vss {wire*cscale}
cw_vbcp vbcp vss {wire*cscale}
cw_ncasp ncasp vss {wire*cscale}
.ends bias
