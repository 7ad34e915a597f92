# Coarse bank weights were not binary

The step from coarse 0 to 1 moved the period by 7.9 % at ss, against about 6 % planned.

**Cause.** The wire load and switch diffusion of each bank node add to its capacitor, so bit 0 weighed 1.26 to 1.39 units.

**Fix.** The capacitors of bits 0 to 2 are reduced by their node's own load. The worst step at ss is now 5.8 %.
