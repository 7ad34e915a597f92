# Runt reset pulse at ff

A weaker reset driver, tried as a way to lengthen the reset, gave a 5 ps runt at ff.

**Fix.** The 4-fin reset driver was restored. Reset delay is added ahead of the reset gate, never in its driver.
