* Output match
.subckt match_out inp inn midp midn outp outn vcc gnd
+ lmid=15.5p cmid=1p rmid=10 lchoke=26p cser=21f crf=200f cdec=20p rdamp=5

* mid-node inductors
* lmid resonates the lower collector and the upper emitter between tt and
* slow_hot. The shared node is a differential ground, and its damped decap
* only holds the common mode.
xlmp midp midc inductor l={lmid}
xlmn midn midc inductor l={lmid}
xcmid midc midd cap_cmim w={sqrt(cmid/1.5e-3)} l={sqrt(cmid/1.5e-3)}
xrmid midd gnd gnd rsil w=10e-6 l={(rmid-0.9)/7*10e-6} b=0

* choke-resonators from the upper collectors to the supply
* The upper collector looks like 114 to 188 ohm beside 30 to 46 fF, far less
* than the device capacitance, because its base swings with C_b. lchoke and
* cser give R_L^II of about 76 ohm at slow_hot, 82 ohm at tt and 89 ohm at
* the fast corners. A lower R_L^II loses less in the choke, so it gave both
* more gain and more power than 115 ohm.
xlcp inp vcc inductor l={lchoke}
xlcn inn vcc inductor l={lchoke}

* series caps to the load
xcp inp outp cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}
xcn inn outn cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}

* supply decaps
* The damped 20 pF holds the supply within a level of the power sweep while
* the stack's current clamps up by tens of mA.
xcrf vcc gnd cap_cmim w={sqrt(crf/1.5e-3)} l={sqrt(crf/1.5e-3)}
xcdec vcc damp cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrdamp damp gnd gnd rsil w=10e-6 l={(rdamp-0.9)/7*10e-6} b=0
.ends match_out
