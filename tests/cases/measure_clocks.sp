measure check: clocks with known period, skew, duty and supply current

* 4 GHz clocks, b rises 7 ps and falls 3 ps after a
va a 0 pulse(0 0.7 100p 20p 20p 80p 250p)
vb b 0 pulse(0 0.7 107p 20p 20p 76p 250p)

* filtered copy of a
rf a f 1k
cf f 0 10f

* supply load, 0.42 mA mean through ra and 0.1 mA through rdc
vdd vdd 0 0.7
ra vdd a 1k
rdc vdd 0 7k

.options method=trap
.tran 1p 3n
.end
