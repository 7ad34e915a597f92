# First band step too large with doubled wire loads

With twice the wire load on the delay line and mux, bands 0 and 1 overlapped by 19.7 % at ss against 20 %. Every other pair overlapped by at least 33 %.

**Cause.** The bit 0 bank node carries its own wire load, which doubled, and the fixed load was cut from 0.8 to 0.3 fF for the weaker foot, so each bank capacitor weighs more against the rest of the stage.

**Fix.** The bit 0 capacitor is 0.02 fF in place of 0.05 fF. Bands 0 and 1 now overlap by 24.0 % at ss with doubled wire loads.
