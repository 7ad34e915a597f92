loop state handover on a two-pole RC ladder
* A 0.7 V step charges mid and out through 1 kOhm and 1 pF each. The first part runs from rest to
* SPLIT, and the second starts from the .ic lines taken from the end of the first.
.param split=1n
vin in 0 0.7
r1 in mid 1k
c1 mid 0 1p
r2 mid out 1k
c2 out 0 1p
.ic v(mid)=0 v(out)=0
.tran 1p {split} 0 1p uic
.end
