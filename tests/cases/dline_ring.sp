dline check: ring waveforms with known periods

* 4 GHz with 20 ps edges
vfast fast 0 pulse(0 0.7 30p 20p 20p 105p 250p)
* 3 GHz, 333 ps period
vslow slow 0 pulse(0 0.7 50p 20p 20p 146.667p 333.333p)

rfast fast 0 1k
rslow slow 0 1k

.options method=trap
.tran 1p 5n
.end
