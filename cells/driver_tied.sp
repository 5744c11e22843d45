* CB driver pair with tied bases
.subckt driver_tied inp inn outp outn vb gnd gplatep gplaten devices=2 nx=5 lstrap=0.2p ctie=1p rtie=6 rfeed=200 cwire=3f

* devices, devices x nx emitters a side
xqp cp basep ep gnd npn13G2 nx={nx} m={devices}
xqn cn basen en gnd npn13G2 nx={nx} m={devices}

* emitter and collector straps
remitterp inp ep 10m
remittern inn en 10m
rcollectorp cp outp 10m
rcollectorn cn outn 10m

* base straps to the axis
* The axis is a virtual ground for the differential mode, so that mode sees
* only the strap. Keep the strap short, because its inductance appears at the
* emitter as a negative resistance.
xstrapp basep axis inductor l={lstrap}
xstrapn basen axis inductor l={lstrap}

* damped decap in the common leg
* The common mode sees this leg and the plate leads. It is split over the two
* plates so that each keeps its own lead to the stage ground.
xrtie axis tie gnd rsil w=10e-6 l={(rtie-0.9)/7*10e-6} b=0
xctp tie gplatep cap_cmim w={sqrt(ctie/3e-3)} l={sqrt(ctie/3e-3)}
xctn tie gplaten cap_cmim w={sqrt(ctie/3e-3)} l={sqrt(ctie/3e-3)}

* bias feeds
xrfp vb basep gnd rppd w={max(1, 200/rfeed)*1e-6} l={(rfeed*max(1, 200/rfeed)-70)/260*1e-6} b=0
xrfn vb basen gnd rppd w={max(1, 200/rfeed)*1e-6} l={(rfeed*max(1, 200/rfeed)-70)/260*1e-6} b=0

* wire loads from the floorplan sketch
cwep inp gnd {cwire}
cwen inn gnd {cwire}
cwbp basep gnd {cwire}
cwbn basen gnd {cwire}
cwcp outp gnd {cwire}
cwcn outn gnd {cwire}
.ends driver_tied
