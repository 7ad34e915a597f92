.subckt mux vdd vss ring ref sel out wire=0.15f

* SELECT
* The branch being selected is enabled before the other lets go, using sel and a copy delayed by
* two inverters. Both branches then drive the same level through a sel edge with equal inputs, so
* no internal node can share its charge onto an undriven output.
Mselbp selb sel vdd vdd pmos_rvt l=20n nfin=4   ; keeps sel to handover at 30 ps
Mselbn selb sel vss vss nmos_rvt l=20n nfin=4
Mseldp sel_delayed selb vdd vdd pmos_rvt l=20n nfin=2   ; overlap of the two branches
Mseldn sel_delayed selb vss vss nmos_rvt l=20n nfin=2
Mselbdp selb_delayed sel_delayed vdd vdd pmos_rvt l=20n nfin=2
Mselbdn selb_delayed sel_delayed vss vss nmos_rvt l=20n nfin=2

* REF ENABLE
Mrefona refon selb vdd vdd pmos_rvt l=20n nfin=4   ; two in parallel hold as 8 fins
Mrefonb refon selb_delayed vdd vdd pmos_rvt l=20n nfin=4
Mrefonc refon selb refonx vss nmos_rvt l=20n nfin=4
Mrefond refonx selb_delayed vss vss nmos_rvt l=20n nfin=4
Mrefoffp refoff refon vdd vdd pmos_rvt l=20n nfin=8
Mrefoffn refoff refon vss vss nmos_rvt l=20n nfin=8

* RING ENABLE
* Every enable gate is held by 8 fins, here and in the gates above, because the output kicks the
* enable gates and an unequal hold showed up as 1 ps of skew between ring and ref.
Mringoffa ringoffx selb vdd vdd pmos_rvt l=20n nfin=4
Mringoffb ringoff selb_delayed ringoffx vdd pmos_rvt l=20n nfin=4
Mringoffc ringoff selb vss vss nmos_rvt l=20n nfin=4
Mringoffd ringoff selb_delayed vss vss nmos_rvt l=20n nfin=4
Mringonp ringon ringoff vdd vdd pmos_rvt l=20n nfin=8
Mringonn ringon ringoff vss vss nmos_rvt l=20n nfin=8

* RING BRANCH
* Data devices sit on the rails and the enables at the output. The idle branch then loads the
* output only with enable drains whose gates are still, and its data nodes hold their level
* while the idle input toggles, so the idle input cannot move the ring period.
Mpring upring ring vdd vdd pmos_rvt l=20n nfin=28   ; 48 data fins, as before
Mpringen out ringoff upring vdd pmos_slvt l=20n nfin=22   ; static gate, so slvt for drive
Mnringen out ringon downring vss nmos_slvt l=20n nfin=18   ; wider adds more load than drive
Mnring downring ring vss vss nmos_rvt l=20n nfin=20   ; narrower than P for equal edges

* REF BRANCH
Mpref upref ref vdd vdd pmos_rvt l=20n nfin=28   ; copy of the ring branch
Mprefen out refoff upref vdd pmos_slvt l=20n nfin=22
Mnrefen out refon downref vss nmos_slvt l=20n nfin=18
Mnref downref ref vss vss nmos_rvt l=20n nfin=20

* WIRE LOADS
cw_selb selb vss {wire*cscale}
cw_sel_delayed sel_delayed vss {wire*cscale}
cw_selb_delayed selb_delayed vss {wire*cscale}
cw_refon refon vss {wire*cscale}
cw_refonx refonx vss {wire*cscale}
cw_refoff refoff vss {wire*cscale}
cw_ringoff ringoff vss {wire*cscale}
cw_ringoffx ringoffx vss {wire*cscale}
cw_ringon ringon vss {wire*cscale}
cw_upring upring vss {wire*cscale}
cw_downring downring vss {wire*cscale}
cw_upref upref vss {wire*cscale}
cw_downref downref vss {wire*cscale}
cw_out out vss {wire*cscale}
.ends mux
