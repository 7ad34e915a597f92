.subckt lf vdd vss vctrl preset wire=0.15f

* LOOP CAPACITOR
* 0.85 pF puts beta at N = 16 near 0.23 at tt (10.4 MHz, inside 4 to 12 MHz) and the widest N at ff
* at 14.9 MHz, under 25; 0.64 pF gave 14.5 MHz at tt (note on the typical loop bandwidth).
cloop vctrl vss {0.85p*cscale}

* PRESET CONTROL
Mpinv preset_b preset vdd vdd pmos_rvt l=20n nfin=1
Mninv preset_b preset vss vss nmos_rvt l=20n nfin=1

* DIVIDER
* Both ends are switched so that the divider draws nothing outside preset.
Mptop div_hi preset_b vdd vdd pmos_rvt l=20n nfin=2
rtop div_hi mid {20k*rscale}
rbot mid div_lo {20k*rscale}
Mnbot div_lo preset vss vss nmos_rvt l=20n nfin=2

* PRESET SWITCH
* High-threshold long devices keep the off leakage into vctrl well under 1 nA at 125 C.
Mnsw vctrl preset   mid vss nmos_sram l=40n nfin=2
Mpsw vctrl preset_b mid vdd pmos_sram l=40n nfin=2

* WIRE LOADS
cw_vctrl    vctrl    vss {wire*cscale}
cw_preset_b preset_b vss {wire*cscale}
cw_div_hi   div_hi   vss {wire*cscale}
cw_div_lo   div_lo   vss {wire*cscale}
cw_mid      mid      vss {wire*cscale}
.ends lf
