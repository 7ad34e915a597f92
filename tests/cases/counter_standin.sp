* Counter stand-in with sel windows of known shape, driven by the counter bench's own sources.
* Windows sit every m clk cycles after the launch at 11 ns, the first at r1 to f1 and the rest at
* r2 to f2, in periods around the clk rising edge. n follows nsel as in the counter.
.param n={12+4*nsel0v+8*nsel1v} m={n} r1=-0.2 f1=0.3 r2=-0.2 f2=0.3 launchfall=0.25 windows=1

* SEL
* Held high from the second restart to launchfall after the launch, then one window and a train.
vsel_rest sel_a 0 pwl(0 0 5.75n 0 {5.75n+tedge} {vdd} {tlaunch+launchfall*per-tedge/2} {vdd}
+ {tlaunch+launchfall*per+tedge/2} 0)
vsel_first sel_b sel_a pulse(0 {windows*vdd} {tlaunch+(m+r1)*per-tedge/2} {tedge} {tedge}
+ {(f1-r1)*per-tedge} {100*m*per} 1)
vsel_train sel sel_b pulse(0 {windows*vdd} {tlaunch+(2*m+r2)*per-tedge/2} {tedge} {tedge}
+ {(f2-r2)*per-tedge} {m*per})

* FB
* Half the division period high, from the first period on.
vfb fb 0 pulse(0 {vdd} {per-tedge/2} {tedge} {tedge} {n*per/2-tedge} {n*per})

* SUPPLY
* 25 uA at 0.7 V.
rload vddc 0 28k
