measure check: injection windows with a slow ring

* 1 GHz reference and its sel window, 100 ps either side of the ref edge
vref ref 0 pulse(0 0.7 200p 20p 20p 480p 1n)
vsel sel 0 pulse(0 0.7 100p 20p 20p 180p 1n)

* ring 1 ps a cycle slow, first edge 2 ps after ref, so e grows by 4 ps a window
vring ring 0 pulse(0 0.7 202p 20p 20p 105p 251p)

* clocks on the ref edges at four and eight cycles a period
vclk4 clk4 0 pulse(0 0.7 200p 20p 20p 105p 250p)
vclk8 clk8 0 pulse(0 0.7 200p 20p 20p 42.5p 125p)

.options method=trap
.op
.tran 1p 4.5n
.end
