* Stacked common-base output stage
.subckt stack inp inn midp midn outp outn vb_low vb_high gnd lgplatep lgplaten cbplatep cbplaten

* sizes
* clow series-resonates with the 10 pH plate estimate at 135 GHz, so the lower
* base sees about 0.6 ohm there instead of the plate's +j8.5 ohm. Resize it if
* the plate estimate changes.
.param clow=140f
* cb sets R_L^I at the upper emitters (45 to 59 ohm over the corners, plate
* inductance included) and so the swing split between the two devices
.param cb=33f
* rlow keeps the lower base stiff, so the DC current clamps up with the drive
.param rlow=100
* rhigh is the largest feed that keeps the DC drop under 15 mV, and its shunt
* loss beside C_b (about 45 ohm) stays small
.param rhigh=700

* lower pair, common base
* 2 x nx=10 a side keeps the clamped peak at oP1dB near 2.25 mA per emitter
xlow1p clp blp elp gnd npn13G2 nx=10
xlow2p clp blp elp gnd npn13G2 nx=10
xlow1n cln bln eln gnd npn13G2 nx=10
xlow2n cln bln eln gnd npn13G2 nx=10

* lower base decaps
xclp blp lgplatep cap_cmim w={sqrt(clow/1.5e-3)} l={sqrt(clow/1.5e-3)}
xcln bln lgplaten cap_cmim w={sqrt(clow/1.5e-3)} l={sqrt(clow/1.5e-3)}

* lower base feeds
xrlp vb_low blp gnd rppd w={max(1, 200/rlow)*1e-6} l={(rlow*max(1, 200/rlow)-70)/260*1e-6} b=0
xrln vb_low bln gnd rppd w={max(1, 200/rlow)*1e-6} l={(rlow*max(1, 200/rlow)-70)/260*1e-6} b=0

* upper pair
* same size as the lower pair because both carry the same current
xup1p cup bup eup gnd npn13G2 nx=10
xup2p cup bup eup gnd npn13G2 nx=10
xup1n cun bun eun gnd npn13G2 nx=10
xup2n cun bun eun gnd npn13G2 nx=10

* emitter and collector straps of both rows
remitterp inp elp 10m
remittern inn eln 10m
rcollectorp clp midp 10m
rcollectorn cln midn 10m
rupperemitterp midp eup 10m
rupperemittern midn eun 10m
ruppercollectorp cup outp 10m
ruppercollectorn cun outn 10m

* upper base capacitors C_b
xcbp bup cbplatep cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}
xcbn bun cbplaten cap_cmim w={sqrt(cb/1.5e-3)} l={sqrt(cb/1.5e-3)}

* upper base feeds
* Each base has its own feed because a shared node would be a differential
* ground and void C_b.
xrup vb_high bup gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0
xrun vb_high bun gnd rppd w={max(1, 200/rhigh)*1e-6} l={(rhigh*max(1, 200/rhigh)-70)/260*1e-6} b=0

* wire loads from the floorplan sketch
* Each side is a column with the upper pair above the lower pair. Emitter and
* collector straps run about 30 um to the match ports, the mid strap about
* 20 um between the rows, and each base strap about 15 um to its capacitor.
cwep inp gnd 5f
cwen inn gnd 5f
cwblp blp gnd 3f
cwbln bln gnd 3f
cwmp midp gnd 4f
cwmn midn gnd 4f
cwbup bup gnd 3f
cwbun bun gnd 3f
cwcp outp gnd 5f
cwcn outn gnd 5f
.ends stack
