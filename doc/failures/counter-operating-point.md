# Counter operating point failed at ss and ff

**Cause.** Stack nodes inside the TSPC latch loops are set only by leakage, so the DC solution has no unique answer with every flop's clock high (ss), or with any start at -40 °C (ff).

**Fix.** The counter bench starts with uic and restart held. The loop bench starts from an operating point with every node given as a nodeset from a settled power-up run. A shunt conductance on every node was not used, because it changes the circuit.
