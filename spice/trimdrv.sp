.subckt trimdrv vdd vss fast line31 line30 line29 line28 line27 line26 line25 line24 line23 line22 line21 line20 line19 line18 line17 line16 line15 line14 line13 line12 line11 line10 line9 line8 line7 line6 line5 line4 line3 line2 line1 line0 gate31 gate30 gate29 gate28 gate27 gate26 gate25 gate24 gate23 gate22 gate21 gate20 gate19 gate18 gate17 gate16 gate15 gate14 gate13 gate12 gate11 gate10 gate9 gate8 gate7 gate6 gate5 gate4 gate3 gate2 gate1 gate0 wire=0.15f

* FAST ENABLE
Mfastbp fastb fast vdd vdd pmos_rvt l=20n nfin=2   ; drives the 32 bypass pmos gates; it switches only at mode changes, so speed is not needed
Mfastbn fastb fast vss vss nmos_rvt l=20n nfin=2   ; the same, matched to the pmos
cw_fastb fastb vss {wire*cscale}

* SLEW CELLS
* 2.2 us nominal. A falling gate turns the unit off within the top half of its swing, so the
* fall sets the floor (10 to 90 % of the period change in 250 reference periods at 0.8 x 0.8)
* and the rise sets the ceiling (99 % within 16 us at 1.2 x 1.2).
Rslew31 line31 gate31 {2.2meg*rscale}   ; 2.2 Mohm, 1 pF
Cslew31 gate31 vss {1p*cscale}
Mfastn31 line31 fast gate31 vss nmos_rvt l=20n nfin=2   ; closed for reset, band search and acquisition
Mfastp31 line31 fastb gate31 vdd pmos_rvt l=20n nfin=2   ; with the nmos half, passes the line at either rail while fast is high
cw_line31 line31 vss {wire*cscale}
cw_gate31 gate31 vss {wire*cscale}

Rslew30 line30 gate30 {2.2meg*rscale}
Cslew30 gate30 vss {1p*cscale}
Mfastn30 line30 fast gate30 vss nmos_rvt l=20n nfin=2
Mfastp30 line30 fastb gate30 vdd pmos_rvt l=20n nfin=2
cw_line30 line30 vss {wire*cscale}
cw_gate30 gate30 vss {wire*cscale}

Rslew29 line29 gate29 {2.2meg*rscale}
Cslew29 gate29 vss {1p*cscale}
Mfastn29 line29 fast gate29 vss nmos_rvt l=20n nfin=2
Mfastp29 line29 fastb gate29 vdd pmos_rvt l=20n nfin=2
cw_line29 line29 vss {wire*cscale}
cw_gate29 gate29 vss {wire*cscale}

Rslew28 line28 gate28 {2.2meg*rscale}
Cslew28 gate28 vss {1p*cscale}
Mfastn28 line28 fast gate28 vss nmos_rvt l=20n nfin=2
Mfastp28 line28 fastb gate28 vdd pmos_rvt l=20n nfin=2
cw_line28 line28 vss {wire*cscale}
cw_gate28 gate28 vss {wire*cscale}

Rslew27 line27 gate27 {2.2meg*rscale}
Cslew27 gate27 vss {1p*cscale}
Mfastn27 line27 fast gate27 vss nmos_rvt l=20n nfin=2
Mfastp27 line27 fastb gate27 vdd pmos_rvt l=20n nfin=2
cw_line27 line27 vss {wire*cscale}
cw_gate27 gate27 vss {wire*cscale}

Rslew26 line26 gate26 {2.2meg*rscale}
Cslew26 gate26 vss {1p*cscale}
Mfastn26 line26 fast gate26 vss nmos_rvt l=20n nfin=2
Mfastp26 line26 fastb gate26 vdd pmos_rvt l=20n nfin=2
cw_line26 line26 vss {wire*cscale}
cw_gate26 gate26 vss {wire*cscale}

Rslew25 line25 gate25 {2.2meg*rscale}
Cslew25 gate25 vss {1p*cscale}
Mfastn25 line25 fast gate25 vss nmos_rvt l=20n nfin=2
Mfastp25 line25 fastb gate25 vdd pmos_rvt l=20n nfin=2
cw_line25 line25 vss {wire*cscale}
cw_gate25 gate25 vss {wire*cscale}

Rslew24 line24 gate24 {2.2meg*rscale}
Cslew24 gate24 vss {1p*cscale}
Mfastn24 line24 fast gate24 vss nmos_rvt l=20n nfin=2
Mfastp24 line24 fastb gate24 vdd pmos_rvt l=20n nfin=2
cw_line24 line24 vss {wire*cscale}
cw_gate24 gate24 vss {wire*cscale}

Rslew23 line23 gate23 {2.2meg*rscale}
Cslew23 gate23 vss {1p*cscale}
Mfastn23 line23 fast gate23 vss nmos_rvt l=20n nfin=2
Mfastp23 line23 fastb gate23 vdd pmos_rvt l=20n nfin=2
cw_line23 line23 vss {wire*cscale}
cw_gate23 gate23 vss {wire*cscale}

Rslew22 line22 gate22 {2.2meg*rscale}
Cslew22 gate22 vss {1p*cscale}
Mfastn22 line22 fast gate22 vss nmos_rvt l=20n nfin=2
Mfastp22 line22 fastb gate22 vdd pmos_rvt l=20n nfin=2
cw_line22 line22 vss {wire*cscale}
cw_gate22 gate22 vss {wire*cscale}

Rslew21 line21 gate21 {2.2meg*rscale}
Cslew21 gate21 vss {1p*cscale}
Mfastn21 line21 fast gate21 vss nmos_rvt l=20n nfin=2
Mfastp21 line21 fastb gate21 vdd pmos_rvt l=20n nfin=2
cw_line21 line21 vss {wire*cscale}
cw_gate21 gate21 vss {wire*cscale}

Rslew20 line20 gate20 {2.2meg*rscale}
Cslew20 gate20 vss {1p*cscale}
Mfastn20 line20 fast gate20 vss nmos_rvt l=20n nfin=2
Mfastp20 line20 fastb gate20 vdd pmos_rvt l=20n nfin=2
cw_line20 line20 vss {wire*cscale}
cw_gate20 gate20 vss {wire*cscale}

Rslew19 line19 gate19 {2.2meg*rscale}
Cslew19 gate19 vss {1p*cscale}
Mfastn19 line19 fast gate19 vss nmos_rvt l=20n nfin=2
Mfastp19 line19 fastb gate19 vdd pmos_rvt l=20n nfin=2
cw_line19 line19 vss {wire*cscale}
cw_gate19 gate19 vss {wire*cscale}

Rslew18 line18 gate18 {2.2meg*rscale}
Cslew18 gate18 vss {1p*cscale}
Mfastn18 line18 fast gate18 vss nmos_rvt l=20n nfin=2
Mfastp18 line18 fastb gate18 vdd pmos_rvt l=20n nfin=2
cw_line18 line18 vss {wire*cscale}
cw_gate18 gate18 vss {wire*cscale}

Rslew17 line17 gate17 {2.2meg*rscale}
Cslew17 gate17 vss {1p*cscale}
Mfastn17 line17 fast gate17 vss nmos_rvt l=20n nfin=2
Mfastp17 line17 fastb gate17 vdd pmos_rvt l=20n nfin=2
cw_line17 line17 vss {wire*cscale}
cw_gate17 gate17 vss {wire*cscale}

Rslew16 line16 gate16 {2.2meg*rscale}
Cslew16 gate16 vss {1p*cscale}
Mfastn16 line16 fast gate16 vss nmos_rvt l=20n nfin=2
Mfastp16 line16 fastb gate16 vdd pmos_rvt l=20n nfin=2
cw_line16 line16 vss {wire*cscale}
cw_gate16 gate16 vss {wire*cscale}

Rslew15 line15 gate15 {2.2meg*rscale}
Cslew15 gate15 vss {1p*cscale}
Mfastn15 line15 fast gate15 vss nmos_rvt l=20n nfin=2
Mfastp15 line15 fastb gate15 vdd pmos_rvt l=20n nfin=2
cw_line15 line15 vss {wire*cscale}
cw_gate15 gate15 vss {wire*cscale}

Rslew14 line14 gate14 {2.2meg*rscale}
Cslew14 gate14 vss {1p*cscale}
Mfastn14 line14 fast gate14 vss nmos_rvt l=20n nfin=2
Mfastp14 line14 fastb gate14 vdd pmos_rvt l=20n nfin=2
cw_line14 line14 vss {wire*cscale}
cw_gate14 gate14 vss {wire*cscale}

Rslew13 line13 gate13 {2.2meg*rscale}
Cslew13 gate13 vss {1p*cscale}
Mfastn13 line13 fast gate13 vss nmos_rvt l=20n nfin=2
Mfastp13 line13 fastb gate13 vdd pmos_rvt l=20n nfin=2
cw_line13 line13 vss {wire*cscale}
cw_gate13 gate13 vss {wire*cscale}

Rslew12 line12 gate12 {2.2meg*rscale}
Cslew12 gate12 vss {1p*cscale}
Mfastn12 line12 fast gate12 vss nmos_rvt l=20n nfin=2
Mfastp12 line12 fastb gate12 vdd pmos_rvt l=20n nfin=2
cw_line12 line12 vss {wire*cscale}
cw_gate12 gate12 vss {wire*cscale}

Rslew11 line11 gate11 {2.2meg*rscale}
Cslew11 gate11 vss {1p*cscale}
Mfastn11 line11 fast gate11 vss nmos_rvt l=20n nfin=2
Mfastp11 line11 fastb gate11 vdd pmos_rvt l=20n nfin=2
cw_line11 line11 vss {wire*cscale}
cw_gate11 gate11 vss {wire*cscale}

Rslew10 line10 gate10 {2.2meg*rscale}
Cslew10 gate10 vss {1p*cscale}
Mfastn10 line10 fast gate10 vss nmos_rvt l=20n nfin=2
Mfastp10 line10 fastb gate10 vdd pmos_rvt l=20n nfin=2
cw_line10 line10 vss {wire*cscale}
cw_gate10 gate10 vss {wire*cscale}

Rslew9 line9 gate9 {2.2meg*rscale}
Cslew9 gate9 vss {1p*cscale}
Mfastn9 line9 fast gate9 vss nmos_rvt l=20n nfin=2
Mfastp9 line9 fastb gate9 vdd pmos_rvt l=20n nfin=2
cw_line9 line9 vss {wire*cscale}
cw_gate9 gate9 vss {wire*cscale}

Rslew8 line8 gate8 {2.2meg*rscale}
Cslew8 gate8 vss {1p*cscale}
Mfastn8 line8 fast gate8 vss nmos_rvt l=20n nfin=2
Mfastp8 line8 fastb gate8 vdd pmos_rvt l=20n nfin=2
cw_line8 line8 vss {wire*cscale}
cw_gate8 gate8 vss {wire*cscale}

Rslew7 line7 gate7 {2.2meg*rscale}
Cslew7 gate7 vss {1p*cscale}
Mfastn7 line7 fast gate7 vss nmos_rvt l=20n nfin=2
Mfastp7 line7 fastb gate7 vdd pmos_rvt l=20n nfin=2
cw_line7 line7 vss {wire*cscale}
cw_gate7 gate7 vss {wire*cscale}

Rslew6 line6 gate6 {2.2meg*rscale}
Cslew6 gate6 vss {1p*cscale}
Mfastn6 line6 fast gate6 vss nmos_rvt l=20n nfin=2
Mfastp6 line6 fastb gate6 vdd pmos_rvt l=20n nfin=2
cw_line6 line6 vss {wire*cscale}
cw_gate6 gate6 vss {wire*cscale}

Rslew5 line5 gate5 {2.2meg*rscale}
Cslew5 gate5 vss {1p*cscale}
Mfastn5 line5 fast gate5 vss nmos_rvt l=20n nfin=2
Mfastp5 line5 fastb gate5 vdd pmos_rvt l=20n nfin=2
cw_line5 line5 vss {wire*cscale}
cw_gate5 gate5 vss {wire*cscale}

Rslew4 line4 gate4 {2.2meg*rscale}
Cslew4 gate4 vss {1p*cscale}
Mfastn4 line4 fast gate4 vss nmos_rvt l=20n nfin=2
Mfastp4 line4 fastb gate4 vdd pmos_rvt l=20n nfin=2
cw_line4 line4 vss {wire*cscale}
cw_gate4 gate4 vss {wire*cscale}

Rslew3 line3 gate3 {2.2meg*rscale}
Cslew3 gate3 vss {1p*cscale}
Mfastn3 line3 fast gate3 vss nmos_rvt l=20n nfin=2
Mfastp3 line3 fastb gate3 vdd pmos_rvt l=20n nfin=2
cw_line3 line3 vss {wire*cscale}
cw_gate3 gate3 vss {wire*cscale}

Rslew2 line2 gate2 {2.2meg*rscale}
Cslew2 gate2 vss {1p*cscale}
Mfastn2 line2 fast gate2 vss nmos_rvt l=20n nfin=2
Mfastp2 line2 fastb gate2 vdd pmos_rvt l=20n nfin=2
cw_line2 line2 vss {wire*cscale}
cw_gate2 gate2 vss {wire*cscale}

Rslew1 line1 gate1 {2.2meg*rscale}
Cslew1 gate1 vss {1p*cscale}
Mfastn1 line1 fast gate1 vss nmos_rvt l=20n nfin=2
Mfastp1 line1 fastb gate1 vdd pmos_rvt l=20n nfin=2
cw_line1 line1 vss {wire*cscale}
cw_gate1 gate1 vss {wire*cscale}

Rslew0 line0 gate0 {2.2meg*rscale}
Cslew0 gate0 vss {1p*cscale}
Mfastn0 line0 fast gate0 vss nmos_rvt l=20n nfin=2
Mfastp0 line0 fastb gate0 vdd pmos_rvt l=20n nfin=2
cw_line0 line0 vss {wire*cscale}
cw_gate0 gate0 vss {wire*cscale}
.ends trimdrv
