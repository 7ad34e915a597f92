.subckt pump vdd vss up upb dn dnb ibn_cp vbota icp1 icp0 vctrl wire=0.15f

* CODE INVERTERS
Micp0invp icp0b icp0 vdd vdd pmos_rvt l=20n nfin=2
Micp0invn icp0b icp0 vss vss nmos_rvt l=20n nfin=2
Micp1invp icp1b icp1 vdd vdd pmos_rvt l=20n nfin=2
Micp1invn icp1b icp1 vss vss nmos_rvt l=20n nfin=2

* PMOS REFERENCE
* ibn_cp pulls 40 uA through four unit legs, so the gate line has the same gm as the NMOS reference and settles in tens of ns.
* The cascode shares its gate with Mfeedcas at the same current, so nrefp follows nfeed and the ratio does not depend on an OTA of its own.
Mrefleg0 nrefp ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mrefleg1 nrefp ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mrefleg2 nrefp ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mrefleg3 nrefp ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mrefcas ibn_cp gfeedcas nrefp vdd pmos_slvt l=40n nfin=120     ; same as Mfeedcas

* FEED BRANCH
* Four unit legs carry 40 uA into the NMOS reference, the same current as the up legs at code 10
Mfeedleg0 nfeed ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mfeedleg1 nfeed ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mfeedleg2 nfeed ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mfeedleg3 nfeed ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mfeedcas vgn gfeedcas nfeed vdd pmos_slvt l=40n nfin=120     ; same as Mupcas

* NMOS REFERENCE
* Diode through a regulated cascode, so its drain sits at vrefn exactly as the dn legs do
Mdnrefcas vgn gdnrefcas nrefn vss nmos_slvt l=40n nfin=120   ; same as Mdncas
Mdnrefleg0 nrefn vgn vss vss nmos_rvt l=2u nfin=400
Mdnrefleg1 nrefn vgn vss vss nmos_rvt l=2u nfin=400
Mdnrefleg2 nrefn vgn vss vss nmos_rvt l=2u nfin=400
Mdnrefleg3 nrefn vgn vss vss nmos_rvt l=2u nfin=400

* DRAIN REFERENCES
* Both mirrors of a pair regulate to the same voltage with identical OTAs, so the OTAs' systematic offsets cancel
Mtailbias vgt vbota vss vss nmos_rvt l=200n nfin=16
Mtaildio vgt vgt vdd vdd pmos_rvt l=200n nfin=32
Mvrefp vrefp vbota vss vss nmos_rvt l=200n nfin=16
Rvrefp vdd vrefp {14k*rscale}
Mvrefn vrefn vgt vdd vdd pmos_rvt l=200n nfin=32
Rvrefn vrefn vss {14k*rscale}

* LEG SELECT
Mselp0n gp0 icp0 ibn_cp vss nmos_rvt l=20n nfin=2
Mselp0p gp0 icp0b ibn_cp vdd pmos_rvt l=20n nfin=2
Moffp0 gp0 icp0 vdd vdd pmos_rvt l=20n nfin=2
Mselp1n gp1 icp1 ibn_cp vss nmos_rvt l=20n nfin=2
Mselp1p gp1 icp1b ibn_cp vdd pmos_rvt l=20n nfin=2
Moffp1 gp1 icp1 vdd vdd pmos_rvt l=20n nfin=2
Mseln0n gn0 icp0 vgn vss nmos_rvt l=20n nfin=2
Mseln0p gn0 icp0b vgn vdd pmos_rvt l=20n nfin=2
Moffn0 gn0 icp0b vss vss nmos_rvt l=20n nfin=2
Mseln1n gn1 icp1 vgn vss nmos_rvt l=20n nfin=2
Mseln1p gn1 icp1b vgn vdd pmos_rvt l=20n nfin=2
Moffn1 gn1 icp1b vss vss nmos_rvt l=20n nfin=2

* SOURCE STACK
* Unit legs are sized for about 0.2 mV of threshold offset each. Larger legs load the gate lines and slow the start-up.
Mupleg0 nsrc ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mupleg1 nsrc ibn_cp vdd vdd pmos_rvt l=2u nfin=200
Mupleg2 nsrc gp0 vdd vdd pmos_rvt l=2u nfin=200              ; icp0
Mupleg3 nsrc gp1 vdd vdd pmos_rvt l=2u nfin=200              ; icp1
Mupleg4 nsrc gp1 vdd vdd pmos_rvt l=2u nfin=200              ; icp1
Mupcas nupcas gupcas nsrc vdd pmos_slvt l=40n nfin=120       ; weak inversion, low vdsat
Mupsw vctrl upb nupcas vdd pmos_slvt l=20n nfin=48
Mupdump dump up nupcas vdd pmos_slvt l=20n nfin=48

* SINK STACK
Mdnleg0 nsnk vgn vss vss nmos_rvt l=2u nfin=400
Mdnleg1 nsnk vgn vss vss nmos_rvt l=2u nfin=400
Mdnleg2 nsnk gn0 vss vss nmos_rvt l=2u nfin=400              ; icp0
Mdnleg3 nsnk gn1 vss vss nmos_rvt l=2u nfin=400              ; icp1
Mdnleg4 nsnk gn1 vss vss nmos_rvt l=2u nfin=400              ; icp1
Mdncas ndncas gdncas nsnk vss nmos_slvt l=40n nfin=120
Mdnsw vctrl dn ndncas vss nmos_slvt l=20n nfin=48
Mdndump dump dnb ndncas vss nmos_slvt l=20n nfin=48

* SOURCE CASCODE OTAS
* NMOS input, because the inputs sit near vdd. Short tails keep the vbota and vgt lines light.
Motauptail otauptail vbota vss vss nmos_rvt l=500n nfin=160
Motaupin1 otaupmir vrefp otauptail vss nmos_rvt l=1u nfin=50
Motaupin2 gupcas nsrc otauptail vss nmos_rvt l=1u nfin=50
Motaupld1 otaupmir otaupmir vdd vdd pmos_rvt l=1u nfin=25
Motaupld2 gupcas otaupmir vdd vdd pmos_rvt l=1u nfin=25
* The output node is made dominant because the cascode source carries the large leg capacitance
Ccompup gupcas vdd {100f*cscale}

Motafdtail otafdtail vbota vss vss nmos_rvt l=500n nfin=160
Motafdin1 otafdmir vrefp otafdtail vss nmos_rvt l=1u nfin=50
Motafdin2 gfeedcas nfeed otafdtail vss nmos_rvt l=1u nfin=50
Motafdld1 otafdmir otafdmir vdd vdd pmos_rvt l=1u nfin=25
Motafdld2 gfeedcas otafdmir vdd vdd pmos_rvt l=1u nfin=25
Ccompfd gfeedcas vdd {100f*cscale}

* SINK CASCODE OTAS
Motadntail otadntail vgt vdd vdd pmos_rvt l=500n nfin=320
Motadnin1 otadnmir vrefn otadntail vdd pmos_rvt l=1u nfin=100
Motadnin2 gdncas nsnk otadntail vdd pmos_rvt l=1u nfin=100
Motadnld1 otadnmir otadnmir vss vss nmos_rvt l=1u nfin=25
Motadnld2 gdncas otadnmir vss vss nmos_rvt l=1u nfin=25
Ccompdn gdncas vss {100f*cscale}

Motarntail otarntail vgt vdd vdd pmos_rvt l=500n nfin=320
Motarnin1 otarnmir vrefn otarntail vdd pmos_rvt l=1u nfin=100
Motarnin2 gdnrefcas nrefn otarntail vdd pmos_rvt l=1u nfin=100
Motarnld1 otarnmir otarnmir vss vss nmos_rvt l=1u nfin=25
Motarnld2 gdnrefcas otarnmir vss vss nmos_rvt l=1u nfin=25
Ccomprn gdnrefcas vss {100f*cscale}

* DUMP BUFFER
* Unity-gain follower that holds the dump node at vctrl so the cascode drains never jump when the switches steer
Mbuftail buftail vbota vss vss nmos_rvt l=200n nfin=192    ; 60 uA, more than I_CP at code 11
Mbufin1 bufmir vctrl buftail vss nmos_slvt l=100n nfin=80
Mbufin2 dump dump buftail vss nmos_slvt l=100n nfin=80
Mbufld1 bufmir bufmir vdd vdd pmos_rvt l=100n nfin=80
Mbufld2 dump bufmir vdd vdd pmos_rvt l=100n nfin=80
* Holds the dump node through short single-sided pulses that the follower is too slow to follow
Cdump dump vss {200f*cscale}

* WIRE LOADS
cw_icp0b icp0b vss {wire*cscale}
cw_icp1b icp1b vss {wire*cscale}
cw_ibn_cp ibn_cp vss {wire*cscale}
cw_nrefp nrefp vss {wire*cscale}
cw_nfeed nfeed vss {wire*cscale}
cw_vgn vgn vss {wire*cscale}
cw_gfeedcas gfeedcas vss {wire*cscale}
cw_gdnrefcas gdnrefcas vss {wire*cscale}
cw_nrefn nrefn vss {wire*cscale}
cw_vgt vgt vss {wire*cscale}
cw_vrefp vrefp vss {wire*cscale}
cw_vrefn vrefn vss {wire*cscale}
cw_gp0 gp0 vss {wire*cscale}
cw_gp1 gp1 vss {wire*cscale}
cw_gn0 gn0 vss {wire*cscale}
cw_gn1 gn1 vss {wire*cscale}
cw_nsrc nsrc vss {wire*cscale}
cw_nupcas nupcas vss {wire*cscale}
cw_gupcas gupcas vss {wire*cscale}
cw_vctrl vctrl vss {wire*cscale}
cw_dump dump vss {wire*cscale}
cw_nsnk nsnk vss {wire*cscale}
cw_ndncas ndncas vss {wire*cscale}
cw_gdncas gdncas vss {wire*cscale}
cw_otauptail otauptail vss {wire*cscale}
cw_otaupmir otaupmir vss {wire*cscale}
cw_otafdtail otafdtail vss {wire*cscale}
cw_otafdmir otafdmir vss {wire*cscale}
cw_otadntail otadntail vss {wire*cscale}
cw_otadnmir otadnmir vss {wire*cscale}
cw_otarntail otarntail vss {wire*cscale}
cw_otarnmir otarnmir vss {wire*cscale}
cw_buftail buftail vss {wire*cscale}
cw_bufmir bufmir vss {wire*cscale}
.ends pump
