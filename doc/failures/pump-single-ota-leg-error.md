# Pump legs off by 3.7 % with one OTA a side

With one five-transistor OTA regulating each output cascode against the reference drain, the up and down legs differed by about 3.7 % with no mismatch.

**Cause.** An OTA gain of 5 to 8 leaves a systematic input offset that reaches the current through the mirror's output conductance.

**Fix.** Both mirrors of a pair are regulated by identical OTAs to one shared drain reference, so their systematic offsets cancel.
