* Lossy inductor
* The kit has no inductor model for ngspice, so every inductor and line of the
* match cells is this skin-effect ladder. It carries the top metal's DC
* resistance of 8 mohm per pH, a loss that rises with the square root of
* frequency from 10 to 300 GHz (within 7%), and exactly l and Q = 15 at
* 135 GHz. The sections were fitted by least squares to R = Rdc sqrt(1 + f / 2.76 GHz).
* l is the inductance at 135 GHz. The ladder's own inductance rises to 1.15 l
* at 10 GHz and 1.40 l at DC, as the current leaves the skin.
.subckt inductor a b l=100p

* series inductance and DC resistance
* l1 carries the whole current, so benches read a branch current as l1#branch.
l1 a n0 {0.96039*l}
rdc n0 n1 {8e9*l}

* skin sections, each R parallel L with its corner at 3, 12, 48 and 192 GHz
r1 n1 n2 {4.02812e9*l}
lsection1 n1 n2 {0.21370*l}
r2 n2 n3 {8.29157e9*l}
lsection2 n2 n3 {0.10997*l}
r3 n3 n4 {1.989874e10*l}
lsection3 n3 n4 {0.06598*l}
r4 n4 b {5.631472e10*l}
lsection4 n4 b {0.04668*l}
.ends inductor
