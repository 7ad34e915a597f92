# Bias start-up stayed on at ff

At -40 °C the bias ran at 15 µA and followed the supply.

**Cause.** The start-up pull-up fought the sense device and never released.

**Fix.** A weak long sram-threshold pull-up and a 16-fin sense device, so start-up switches off once the core conducts.
