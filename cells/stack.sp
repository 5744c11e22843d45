* Stacked common-base output stage
.subckt stack ep en cp cn ump umn ucp ucn vb_low vb_high gnd lgplatep lgplaten cbplatep cbplaten
+ clow=1p rlowdamp=10 rlow=30 cb=43f rhigh=700

* The terminal straps that the posts read sit in pa.sp on these ports, because
* a drawn cell holds no ideal element. The lower collectors and the upper
* emitters meet only there, at the mid node.

* lower row, common base
* The p and n lower bases share one node on the axis. That node is a virtual
* ground for the differential mode, so the decap leads do not reach it, and
* the decaps with rlowdamp only hold and damp the common mode. Keep the tie
* short, because the pair rings at fast_cold once each side's share of it
* reaches about 6 pH.
xlowp cp bl ep gnd npn13G2 nx=10 m=3
xlown cn bl en gnd npn13G2 nx=10 m=3

* lower base decaps
xclp bl dlp cap_cmim w={sqrt(clow/1.5e-3)} l={sqrt(clow/1.5e-3)}
xcln bl dln cap_cmim w={sqrt(clow/1.5e-3)} l={sqrt(clow/1.5e-3)}
xrdlp dlp lgplatep gnd rsil w=10e-6 l={(rlowdamp-0.9)/7*10e-6} b=0
xrdln dln lgplaten gnd rsil w=10e-6 l={(rlowdamp-0.9)/7*10e-6} b=0

* lower base feeds
* 30 ohm keeps the base-current drop small as the clamp lifts the current.
xrlp vb_low bl gnd rppd w={max(1, 200/rlow)*1e-6} l={(rlow*max(1, 200/rlow)-70)/260*1e-6} b=0
xrln vb_low bl gnd rppd w={max(1, 200/rlow)*1e-6} l={(rlow*max(1, 200/rlow)-70)/260*1e-6} b=0

* upper row
xupp ucp bup ump gnd npn13G2 nx=10 m=3
xupn ucn bun umn gnd npn13G2 nx=10 m=3

* upper base capacitors C_b
* C_b with its 6 pH plate strap in pa.sp sets R_L^I at the upper emitters and
* so the swing split. The 10% cap corner of cap_cmim sets most of the split's
* spread over the corners, and the strap magnifies that corner by
* 1 / (1 - w^2 L C_b), 1.23 here, so it is kept short. The two bases stay
* apart, because a shared node would be a differential ground and void C_b.
xcbp bup cbplatep cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
xcbn bun cbplaten cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* upper base feeds
xrup vb_high bup gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0
xrun vb_high bun gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0

* wire loads from the floorplan sketch
* Each load sits on the port beside its strap in pa.sp, and the mid node's
* load on the lower collectors.
cwep ep gnd 5f
cwen en gnd 5f
cwbl bl gnd 4f
cwmp cp gnd 4f
cwmn cn gnd 4f
cwbup bup gnd 3f
cwbun bun gnd 3f
cwcp ucp gnd 5f
cwcn ucn gnd 5f
.ends stack
