pump sweep with a known current
* 40 uA into the swept node plus 1 uA/V of slope, so the current is 40.25 to 40.45 uA over the window.
iup 0 ctl 40u
gslope 0 ctl ctl 0 1u
vsweep ctl 0 0.35
.dc vsweep 0.25 0.45 0.005
.end
