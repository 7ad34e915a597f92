# Ring stalled for good on a reference stopped low

sel opens the mux to the reference shortly before the Nth ring edge. When the reference stops low, the mux holds the ring node at the stopped reference, the ring stops with tap low, and no tap edge comes to clock the window flop again.

**Cause.** inj_en reached sel only through the window data, which the window flop loads on a tap rising edge. With the ring stopped, dropping inj_en could not close the window, so the ring never restarted.

**Fix.** inj_en now enters the select gate directly: inj_en low pulls sel low without any ring edge. restart still holds sel high, through rsel_b = NAND(rst, inj_en), because the logic asserts restart only with inj_en high. inj_en low therefore takes priority over restart.

The counter bench checks this at every corner with a short ring through the real mux and the counter's clk and tap pins. The ring is launched, the reference stops low after the launch, the ring stalls at the next window, and inj_en drops 6.5 ns into the run. The bench prints the delay from inj_en to sel, the tap edges in the nanosecond before the drop (zero, so the ring had stalled) and the ring edges in the 1.5 ns after the release.
