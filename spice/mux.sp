.subckt mux vdd vss ring ref sel out wire=0.15f

* SELECT
* The branches switch make-before-break with one gate between them, so the ring branch has let go
* about 12 ps (tt) after sel rises and a reference T/8 early still replaces the ring edge. With sel
* rising, the inputs are both low and only the pull-ups hold the output: the reference pull-up
* enables straight from sel, one gate before the ring pull-up lets go. With sel falling, the inputs
* are both high and the ring pull-down must hold before the reference one lets go, so refon waits
* for ringon.
Mselbp selb sel vdd vdd pmos_rvt l=20n nfin=6
Mselbn selb sel vss vss nmos_rvt l=20n nfin=6

* REF ENABLE
* Every enable gate is held by 8 fins, here and below, because the output kicks the enable gates
* and an unequal hold showed up as 1 ps of skew between ring and ref.
Mrefoffp refoff sel vdd vdd pmos_rvt l=20n nfin=8
Mrefoffn refoff sel vss vss nmos_rvt l=20n nfin=8
Mrefona refon selb vdd vdd pmos_rvt l=20n nfin=4   ; two in parallel hold as 8 fins
Mrefonb refon ringon vdd vdd pmos_rvt l=20n nfin=4
Mrefonc refon selb refonx vss nmos_rvt l=20n nfin=4
Mrefond refonx ringon vss vss nmos_rvt l=20n nfin=4

* RING ENABLE
Mringoffp ringoff selb vdd vdd pmos_rvt l=20n nfin=8
Mringoffn ringoff selb vss vss nmos_rvt l=20n nfin=8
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
cw_refon refon vss {wire*cscale}
cw_refonx refonx vss {wire*cscale}
cw_refoff refoff vss {wire*cscale}
cw_ringoff ringoff vss {wire*cscale}
cw_ringon ringon vss {wire*cscale}
cw_upring upring vss {wire*cscale}
cw_downring downring vss {wire*cscale}
cw_upref upref vss {wire*cscale}
cw_downref downref vss {wire*cscale}
cw_out out vss {wire*cscale}
.ends mux
