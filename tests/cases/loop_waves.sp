loop waveforms with a known ring-to-reference offset
* Ideal sources in the loop bench's node names: the ring runs at 4 GHz and its rising edge lands ERR
* after each reference edge, inside a 125 ps sel window, for 60 reference periods.
.param err=5p
.subckt pfdstub
vgref gref 0 pulse(0.7 0 1.003n 5p 5p 100p 4n)
vgring gring 0 pulse(0.7 0 {1.003n+err} 5p 5p 100p 4n)
.ends pfdstub
.subckt corestub
vref ref_pfd 0 pulse(0 0.7 1n 5p 5p 1.995n 4n)
vring ring 0 pulse(0 0.7 {1n+err} 5p 5p 120p 250p)
vsel sel 0 pulse(0 0.7 0.9375n 5p 5p 120p 4n)
xpfd pfdstub
.ends corestub
xcore corestub
vclk clk 0 pulse(0 0.7 {1n+err+20p} 5p 5p 120p 250p)
vvctrl vctrl 0 0.33
vsupply vdd 0 0.7
rload vdd 0 1k
.tran 2p 241.5n 0 2p
.end
