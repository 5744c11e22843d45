* Stacked common-base output stage
.subckt stack inp inn midp midn outp outn vb_low vb_high gnd lgplatep lgplaten cbplatep cbplaten
+ clow=1p rlowdamp=10 rlow=30 cb=44f rhigh=700

* lower row, common base
* The p and n lower bases share one node on the axis. That node is a virtual
* ground for the differential mode, so the decap leads do not reach it, and
* the decaps with rlowdamp only hold and damp the common mode. Keep the tie
* short, because the pair rings at fast_cold once each side's share of it
* reaches about 6 pH.
xlowp cp bl ep gnd npn13G2 nx=10 m=3
xlown cn bl en gnd npn13G2 nx=10 m=3

* lower row straps
remitterp inp ep 10m
remittern inn en 10m
rcollectorp cp midp 10m
rcollectorn cn midn 10m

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

* upper row straps
rupperemitterp midp ump 10m
rupperemittern midn umn 10m
ruppercollectorp ucp outp 10m
ruppercollectorn ucn outn 10m

* upper base capacitors C_b
* C_b with its 10 pH plate lead sets R_L^I at the upper emitters and so the
* swing split. The swing ratio moves about 0.05 per fF, so the 10% cap corner
* of cap_cmim sets most of its spread over the corners. The two bases stay
* apart, because a shared node would be a differential ground and void C_b.
xcbp bup cbplatep cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
xcbn bun cbplaten cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* upper base feeds
xrup vb_high bup gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0
xrun vb_high bun gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0

* wire loads from the floorplan sketch
cwep inp gnd 5f
cwen inn gnd 5f
cwbl bl gnd 4f
cwmp midp gnd 4f
cwmn midn gnd 4f
cwbup bup gnd 3f
cwbun bun gnd 3f
cwcp outp gnd 5f
cwcn outn gnd 5f
.ends stack
