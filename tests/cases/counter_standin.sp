* Counter stand-in with sel windows of known shape, driven by the counter bench's own sources.
* Windows sit every m clk cycles after the launch, the first at r1 to f1 and the rest at r2 to f2, in
* periods around the clk rising edge. n follows nsel as in the counter. In the ring run the ring
* stalls high after nstall periods, sel stays high until release after inj_en falls, and the ring
* starts again a tenth of a nanosecond later.
.param n={12+4*nsel0v+8*nsel1v} m={n} r1=-0.2 f1=0.3 r2=-0.2 f2=0.3 launchfall=0.25 windows=1
.param nstall=12 release=40p ringper=250p
.param tstall={tlaunch+nstall*ringper} trestart={tdrop+tedge/2+release+0.1n}

* SEL
* Held high from the second restart to launchfall after the launch, then one window and a train.
vsel_rest sel_a 0 pwl(0 0 {tstart+1p} 0 {tstart+1p+tedge} {(1-ring)*vdd} {tlaunch+launchfall*per-tedge/2} {(1-ring)*vdd}
+ {tlaunch+launchfall*per+tedge/2} 0)
vsel_first sel_b sel_a pulse(0 {(1-ring)*windows*vdd} {tlaunch+(m+r1)*per-tedge/2} {tedge} {tedge}
+ {(f1-r1)*per-tedge} {100*m*per} 1)
vsel_train sel_c sel_b pulse(0 {(1-ring)*windows*vdd} {tlaunch+(2*m+r2)*per-tedge/2} {tedge} {tedge}
+ {(f2-r2)*per-tedge} {m*per})
vsel_ring sel sel_c pwl(0 {ring*vdd} {tlaunch+0.25*ringper} {ring*vdd} {tlaunch+0.25*ringper+tedge} 0
+ {min(tstall,tdrop)-0.25*ringper} 0 {min(tstall,tdrop)-0.25*ringper+tedge} {ring*vdd} {tdrop+tedge/2+release-5p} {ring*vdd}
+ {tdrop+tedge/2+release+5p} 0)

* RING
* clk and tap of the bench in the stand-in runs, or a ring that stalls and restarts in the ring run.
vring_run ring_s1 0 pulse({vdd} 0 {tlaunch+ringper/2-tedge/2} {tedge} {tedge} {ringper/2-tedge} {ringper} {nstall})
vring_free ring_clk ring_s1 pulse(0 {-vdd} {trestart-tedge/2} {tedge} {tedge} {ringper/2-tedge} {ringper})
bclk clk 0 v={(1-ring)}*v(clk_src)+{ring}*v(ring_clk)
btap tap 0 v={(1-ring)}*v(tap_src)+{ring}*({vdd}-v(ring_clk))

* FB
* Half the division period high, from the first period on.
vfb fb 0 pulse(0 {vdd} {per-tedge/2} {tedge} {tedge} {n*per/2-tedge} {n*per})

* SUPPLY
* 25 uA at 0.7 V.
rload vddc 0 28k
