* Lumped spiral: L with series and parallel loss
* Rp = 256 Rs puts the Q peak of 8 at 5.2 GHz, where omega L = sqrt(Rs Rp).
* Both losses scale with l, so half sections keep the same Q curve.
.subckt spiral a b l=1.06n
.param rser = {2*3.14159265*5.2e9*l/16}
.param rpar = {256*rser}
lser a mid {l}
rser mid b {rser}
rpar a b {rpar}
.ends spiral
