# Trim range bounded by the starved share of the period

Widening the old trim with more units did not give the tracking range the drift needs. Each half of the range must reach about 16 % at ff, but with the old foot (base 6 fins, fine 7 fins) the upper half could not pass about 17 % however many units were added.

**Cause.** Only the falling edges are starved, and with a strong base device the foot set only about a third of the period (the rest is the unstarved rising edges, the mux and the loads). The upper half of the range is at most that share times m/(I0 + 2m), where m is the current the units add at mid and I0 the foot current without them, so it stays below half the starved share.

**Fix.** The foot is made weak (one base fin, three fine fins) and the units carry about half its current at mid. The starved share rises to about half the period, and the upper half of the range reaches 15.9 to 20.5 % at the corner temperatures (18 to 21 % at -40 C). The ring drifts a little more with temperature, because long devices lose more current hot than the old base device. The fixed load was cut from 0.8 to 0.3 fF to hold the fastest band above 5 GHz at ss.
