# Slewed trim unit switched off too fast

With the trim units as rvt long devices, no single RC time constant met both slew bounds. At ff with 0.8 x 0.8 passives the period change of a unit turning off took 0.54 time constants from 10 to 90 %, while a unit turning on at ss with 1.2 x 1.2 passives needed 5.0 time constants to reach 99 %. The first bound asked for at least 2.9 us nominal and the second for at most 2.2 us.

**Cause.** An rvt unit conducts only in the top half of the gate swing. A falling RC gate crosses that half early and fast, and a rising one crosses it late and slowly.

**Fix.** The units are slvt devices (l = 400n, 3 fins), which conduct over most of the swing. The off change now takes 0.80 time constants at ff and the on change 4.4 time constants to 99 % at ss, so 2.2 MOhm and 1 pF (2.2 us nominal) meet both bounds with about 12 % to spare.
