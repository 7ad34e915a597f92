refbuf bench: 250 MHz reference through 50 ohm into the buffer with its loads

.options method=trap
.param tref=4n tedge=30p

* The supply ramps up from zero because the PFD latches leave the operating point ambiguous.
vdd vdd 0 pwl(0 0 100p {vdd})
vss vss 0 0

* SOURCE
vsrc src 0 pulse(0 {vdd} 0.5n {tedge} {tedge} {tref/2-tedge} {tref})
rsrc src in 50

xdut vdd vss in ref_inj ref_pfd ref_clk refbuf

* PFD LOAD
* Kit devices in a deck take the N prefix of the OSDI models themselves.
xpfd vdd vss ref_pfd ring sel vdd up upb dn dnb early outw pfd
vring ring 0 0
vsel sel 0 {vdd}
cup up 0 0.5f
cupb upb 0 0.5f
cdn dn 0 0.5f
cdnb dnb 0 0.5f

* MUX LOAD
* Window state, sel high and ring low. The mux output carries the delay line's first stage.
xmux vdd vss vss ref_inj vdd mux_out mux
NMpdl dl_tap mux_out vdd vdd pmos_rvt l=40n nfin=16
NMndl dl_tap mux_out vss vss nmos_rvt l=40n nfin=16

* LOGIC CLOCK LOAD STAND-IN
* The counter's ref inverter (two fins) and the root buffer of the logic clock tree, with 2 fF of
* routing. Both are stand-ins until the core netlist fixes the clock tree.
NMpcnt cnt_l ref_clk vdd vdd pmos_rvt l=20n nfin=2
NMncnt cnt_l ref_clk vss vss nmos_rvt l=20n nfin=2
NMpclk clk_l ref_clk vdd vdd pmos_rvt l=20n nfin=4
NMnclk clk_l ref_clk vss vss nmos_rvt l=20n nfin=4
cclk ref_clk 0 2f

* The first rising edge latches the PFD load, so the falling edge after it and the next rising edge
* are measured.
.tran 0.2p 4.8n 0 1p

.meas tran t_in    when v(in)={vdd/2}      rise=1 td=4.4n
.meas tran t_inj   when v(ref_inj)={vdd/2} rise=1 td=4.4n
.meas tran t_pfd   when v(ref_pfd)={vdd/2} rise=1 td=4.4n
.meas tran t_clk   when v(ref_clk)={vdd/2} rise=1 td=4.4n
.meas tran tf_inj  when v(ref_inj)={vdd/2} fall=1 td=2.4n
.meas tran tf_pfd  when v(ref_pfd)={vdd/2} fall=1 td=2.4n
.meas tran skew_ps param='(t_pfd-t_inj)*1e12'
.meas tran skew_fall_ps param='(tf_pfd-tf_inj)*1e12'
.meas tran delay_ps param='(t_pfd-t_in)*1e12'
.meas tran clk_delay_ps param='(t_clk-t_in)*1e12'

.meas tran r_inj trig v(ref_inj) val={0.1*vdd} rise=1 td=4.4n targ v(ref_inj) val={0.9*vdd} rise=1 td=4.4n
.meas tran f_inj trig v(ref_inj) val={0.9*vdd} fall=1 td=2.4n targ v(ref_inj) val={0.1*vdd} fall=1 td=2.4n
.meas tran r_pfd trig v(ref_pfd) val={0.1*vdd} rise=1 td=4.4n targ v(ref_pfd) val={0.9*vdd} rise=1 td=4.4n
.meas tran f_pfd trig v(ref_pfd) val={0.9*vdd} fall=1 td=2.4n targ v(ref_pfd) val={0.1*vdd} fall=1 td=2.4n
.meas tran r_clk trig v(ref_clk) val={0.1*vdd} rise=1 td=4.4n targ v(ref_clk) val={0.9*vdd} rise=1 td=4.4n
.meas tran f_clk trig v(ref_clk) val={0.9*vdd} fall=1 td=2.4n targ v(ref_clk) val={0.1*vdd} fall=1 td=2.4n
.meas tran edge_ps param='max(max(max(r_inj,f_inj),max(r_pfd,f_pfd)),max(r_clk,f_clk))*1e12'

.end
