* CB driver pair
.subckt driver inp inn outp outn vb gnd gplatep gplaten devices=2 nx=5 cdec=140f rdec=1.5 rfeed=200 cwire=3f
+ wdec=10e-6

* devices, devices x nx emitters a side
* Copies made with m share one mismatch draw a side, which is the
* pessimistic case for the gain spread.
xqp cp basep ep gnd npn13G2 nx={nx} m={devices}
xqn cn basen en gnd npn13G2 nx={nx} m={devices}

* emitter and collector straps
* About 20 um of wide top metal each. Benches read each side's terminal
* currents through these (@r.xd.rcollectorp[i]).
remitterp inp ep 10m
remittern inn en 10m
rcollectorp cp outp 10m
rcollectorn cn outn 10m

* base decaps
* The ground plate of each decap is a port, so the level above can put the
* lead and ground-return inductance in series with each base on its own.
* A wide rdec (wdec) brings its contact resistance under the 0.9 ohm of a
* 10 um rsil. That matters for a large stage whose plates are joined, where
* rdec sits in the differential base path.
xcdp basep decp cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xcdn basen decn cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrdp decp gplatep gnd rsil w={wdec} l={(rdec-9e-6/wdec)/7*wdec} b=0
xrdn decn gplaten gnd rsil w={wdec} l={(rdec-9e-6/wdec)/7*wdec} b=0

* bias feeds
* Each base has its own feed, so the two sides meet only at the decoupled vb.
xrfp vb basep gnd rppd w={max(1, 200/rfeed)*1e-6} l={(rfeed*max(1, 200/rfeed)-70)/260*1e-6} b=0
xrfn vb basen gnd rppd w={max(1, 200/rfeed)*1e-6} l={(rfeed*max(1, 200/rfeed)-70)/260*1e-6} b=0

* wire loads from the floorplan sketch
cwep inp gnd {cwire}
cwen inn gnd {cwire}
cwbp basep gnd {cwire}
cwbn basen gnd {cwire}
cwcp outp gnd {cwire}
cwcn outn gnd {cwire}
.ends driver
