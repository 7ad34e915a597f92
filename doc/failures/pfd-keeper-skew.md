# PFD keepers skewed the pulses

**Cause.** Cross-coupled keepers between the up and upb branches held the leading side and released it about 7 ps late.

**Fix.** The keepers were removed. The two branches are matched by an always-on transmission gate after a buffer.
