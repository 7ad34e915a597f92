pfd_late measurement case: ideal pins and a known pump current into a held vctrl

* PINS
* Ring edges at 6, 10 and 14 ns, sel 62.5 ps either side of them, the reference 40 ps after the
* ring in the first window and 10 ps after sel falls in the second.
vring ring 0 pulse(0 0.7 240p 20p 20p 105p 250p)
vsel sel 0 pwl(0 0 5.9275n 0 5.9475n 0.7 6.0525n 0.7 6.0725n 0 9.9275n 0 9.9475n 0.7 10.0525n 0.7
+ 10.0725n 0 13.9275n 0 13.9475n 0.7 15.9275n 0.7 15.9475n 0)
vref ref 0 pwl(0 0 6.03n 0 6.05n 0.7 8.03n 0.7 8.05n 0 10.0625n 0 10.0825n 0.7 12.0625n 0.7
+ 12.0825n 0)
vup up 0 pwl(0 0 6.039n 0 6.041n 0.7 6.064n 0.7 6.066n 0)
vdn dn 0 pwl(0 0 5.999n 0 6.001n 0.7 6.064n 0.7 6.066n 0 9.999n 0 10.001n 0.7 10.089n 0.7
+ 10.091n 0 13.999n 0 14.001n 0.7 15.999n 0.7 16.001n 0)

* PUMP
* 40 uA out of vctrl while dn alone is on: 40 ps, 90 ps and 2 ns
ipump vctrl 0 pwl(0 0 5.999n 0 6.001n 40u 6.039n 40u 6.041n 0 9.999n 0 10.001n 40u 10.089n 40u
+ 10.091n 0 13.999n 0 14.001n 40u 15.999n 40u 16.001n 0)
vhold vctrl 0 0.35

.tran 1p 16.5n 0 1p
.end
