behavioural onefold loop at N = 16
* Development deck only: every block is a B-source or XSPICE stand-in, to settle the loop's polarity,
* the sel window and the loop gain before transistors are drawn. Run with `ngspice -b loop.sp`.

.param vdd=0.7 tref=4n n=16 icp=40u cloop=0.85p
.param cstage=1f g0=26.4u ks=0.8 vstart=0.339
.options method=trap

vdd vdd 0 {vdd}
vref ref 0 pulse(0 {vdd} 1n 30p 30p {tref/2-30p} {tref})

* RING
* Each stage pulls its node towards the inverse of its input with a conductance set by vctrl, so
* the delay falls as vctrl rises (s about 0.8 /V at the window centre).
.func inv(x) {vdd/2*(1-tanh(40*(x-vdd/2)))}
.func gain(v) {g0*(1+ks*(v-0.35))}
bmux m 0 i = -gain(v(vctrl))*(inv(v(sel) > vdd/2 ? v(ref) : v(ring)) - v(m))
cm m 0 {cstage}
b1 s1 0 i = -gain(v(vctrl))*(inv(v(m)) - v(s1))
c1 s1 0 {cstage}
b2 s2 0 i = -gain(v(vctrl))*(inv(v(s1)) - v(s2))
c2 s2 0 {cstage}
b3 s3 0 i = -gain(v(vctrl))*(inv(v(s2)) - v(s3))
c3 s3 0 {cstage}
b4 ring 0 i = -gain(v(vctrl))*(inv(v(s3)) - v(ring))
c4 ring 0 {cstage}

* SELECT COUNTER
* en is high for one ring period around every 16th ring rising edge, and changes on ring falling
* edges; sel = en AND NOT(tap) with tap the first stage output.
aclk [ringb] [dclk] adc
bringb ringb 0 v = {vdd} - v(ring)
adiv dclk den fdiv
.model fdiv d_fdiv(div_factor=16 high_cycles=1 i_count=1 rise_delay=1e-12 fall_delay=1e-12)
aen [den] [en] dac
* restart holds sel high until a ref falling edge; the ring then waits, static, for the next ref
* rising edge, which launches it with the count at zero.
vrestart restart 0 pwl(0 {vdd} 0.5n {vdd} 0.52n 0)
bsel sel 0 v = (v(restart) > vdd/2) || ((v(en) > vdd/2) && (v(s1) < vdd/2)) ? {vdd} : 0
rsel sel 0 1meg

* PFD
* Identical sel gating on both inputs, reset by up AND dn, and clear at sel fall.
bringg ringg 0 v = (v(sel) > vdd/2) && (v(ring) > vdd/2) ? {vdd} : 0
brefg refg 0 v = (v(sel) > vdd/2) && (v(ref) > vdd/2) ? {vdd} : 0
aring_d [ringg refg] [dringg drefg] adc
aup done drefg NULL drst dup NULL upff
adn done dringg NULL drst ddn NULL upff
.model upff d_dff(clk_delay=1e-12 set_delay=1e-12 reset_delay=1e-12)
aone done one_src
.model one_src d_pullup
arst [dup ddn] drst_and and25
.model and25 d_and(rise_delay=25e-12 fall_delay=1e-12)
aselb dsel dselb inv1
.model inv1 d_inverter(rise_delay=1e-12 fall_delay=1e-12)
asel_d [sel] [dsel] adc
aclr [drst_and dselb] drst or1
.model or1 d_or(rise_delay=1e-12 fall_delay=1e-12)
aout [dup ddn] [up dn] dac
.model adc adc_bridge(in_low={vdd/2} in_high={vdd/2} rise_delay=1e-12 fall_delay=1e-12)
.model dac dac_bridge(out_low=0 out_high={vdd} t_rise=5e-12 t_fall=5e-12)
rup up 0 1meg
rdn dn 0 1meg
ren en 0 1meg

* PUMP AND CAPACITOR
bpump 0 vctrl i = {icp}*(v(up) - v(dn))/{vdd}
cl vctrl 0 {cloop}
.ic v(vctrl)={vstart} v(m)={vdd} v(s1)=0 v(s2)={vdd} v(s3)=0 v(ring)={vdd}

.control
tran 1p 200n 0 1p uic
meas tran f_ring trig v(ring) val=0.35 rise=300 targ v(ring) val=0.35 rise=316
meas tran vctrl_end find v(vctrl) at=199n
wrdata loop_behavioural.txt v(vctrl) v(ring) v(ref) v(sel) v(up) v(dn)
.endc
.end
