# Pump mismatch 2.57 % at ss

**Cause.** The PTAT drain reference (20 kΩ) left the up cascode no headroom at vctrl = 0.45 V, 0.665 V and 125 °C.

**Fix.** The reference resistor was lowered to 14 kΩ and the switch fins doubled. Mismatch at ss is now 1.34 %.
