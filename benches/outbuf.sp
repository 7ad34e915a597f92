outbuf bench: 4 GHz ring node into the output buffer and the 50 fF spine

.options method=trap
.param tper=250p tedge=25p

vdd vdd 0 {vdd}
vss vss 0 0
vddbuf vddbuf 0 {vdd}

* RING-LIKE DRIVER
* Kit devices in a deck take the N prefix of the OSDI models themselves. The ring node is driven
* by a two-fin inverter and carries stand-ins for the mux, PFD and counter inputs that share it.
vsrc src 0 pulse({vdd} 0 100p {tedge} {tedge} {tper/2-tedge} {tper})
NMpdrv ring src vdd vdd pmos_rvt l=20n nfin=2
NMndrv ring src vss vss nmos_rvt l=20n nfin=2
NMpmux mux_o ring vdd vdd pmos_rvt l=20n nfin=2
NMnmux mux_o ring vss vss nmos_rvt l=20n nfin=2
NMppfd pfd_o ring vdd vdd pmos_rvt l=20n nfin=2
NMnpfd pfd_o ring vss vss nmos_rvt l=20n nfin=2
NMpcnt cnt_o ring vdd vdd pmos_rvt l=20n nfin=2
NMncnt cnt_o ring vss vss nmos_rvt l=20n nfin=2

xdut vddbuf vss ring out outbuf
cspine out 0 50f

.tran 0.2p 3.1n 1.5n 0.5p

* EDGES
.meas tran t_rise trig v(out) val={0.1*vdd} rise=2 targ v(out) val={0.9*vdd} rise=2
.meas tran t_fall trig v(out) val={0.9*vdd} fall=2 targ v(out) val={0.1*vdd} fall=2
.meas tran edge_ps param='max(t_rise,t_fall)*1e12'

* DUTY AND DELAY
* The buffer is non-inverting. Windows open just before a ring rising edge.
.meas tran t_ring_r when v(ring)={vdd/2} rise=1 td=2.1n
.meas tran t_r1 when v(out)={vdd/2} rise=1 td=2.1n
.meas tran t_f1 when v(out)={vdd/2} fall=1 td=2.1n
.meas tran t_r2 when v(out)={vdd/2} rise=2 td=2.1n
.meas tran duty_pct param='(t_f1-t_r1)/(t_r2-t_r1)*100'
.meas tran delay_ps param='(t_r1-t_ring_r)*1e12'

* POWER
.meas tran i_buf avg i(vddbuf) from=1.75n to=2.75n
.meas tran power_uw param='-i_buf*vdd*1e6'

.end
