* Lumped coil with a Q of 8 at 1.575 GHz and at 2.45 GHz

.subckt coil a b l=1n
.param w1={6.283185307*1.575e9} w2={6.283185307*2.45e9}
* series loss sets Q at the low band, shunt loss at the high band
lcoil a mid {l}
rseries mid b {l*w1*w2/(8*(w1+w2))}
rshunt a b {8*l*(w1+w2)}
.ends coil
