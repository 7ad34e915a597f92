# Pump mismatch set by the OTA tails

Short OTA tail devices gave 0.145 % of pump mismatch each in the seeded runs.

**Cause.** The tail current sets the OTA's systematic offset, so tail mismatch moves the regulated drain.

**Fix.** Tail devices are 2 µm long.
