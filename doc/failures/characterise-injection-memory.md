# Charge curve turned over at ss after a reordered run

The charge run places its injections in a mixed order, so that a memory of the last injection shows as scatter on the curve. With 45 ps placed right after -52 ps, the ss run failed with "charge does not grow with the error". The 45 ps injection gave 1.757 fC against 1.692 fC at 60 ps, and outw rose at 45 ps but not at 60 ps.

**Cause.** At ss the reference reaches the PFD before sel opens once the ring is more than about 45 ps late, so the up pulse is clipped and the curve is flat from 45 to 60 ps (1.70 and 1.69 fC when 45 ps followed 25 ps). A large dn injection leaves the next up injection about 0.05 fC (3 % of the largest charge) bigger, which is more than the 2 % turn-over that the check allows. The same holds at ff between -52 and -60 ps, where the dn pulse runs past the sel window.

**Fix.** The order stays mixed, but 45 ps now follows 25 ps and -52 ps follows -14 ps, so neither flat end follows a large opposite injection. The check is unchanged. A 3 % memory near the pin offset is equivalent to about 1 ps of error, which the mixed order turns into scatter rather than a shift of the pin offset.
