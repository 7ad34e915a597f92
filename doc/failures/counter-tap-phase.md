# sel from the raw tap sat near both window limits

With sel = en AND NOT(tap) driven straight from the delay line's first stage, both sel edges sat close to their T/8 limits.

**Cause.** The delay line starves only falling edges, so in the real ring tap is low from about -0.36 T to +0.12 T around the ring rising edge, not the -0.3 T to +0.2 T that equal stage delays would give.

**Fix.** tap passes four inverters inside the counter (tap itself still sees one gate) before the select gate, which moves both edges by about 0.1 T. Over 3.0 to 5.5 GHz and every corner the edges now lie within T/8 of -T/4 and +T/4, with 0.038 T to spare at the tightest case (ss, 5 GHz).
