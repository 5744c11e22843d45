* Interstage match
.subckt match_mid inp inn outp outn vcc gnd rdrop=26 wdrop=10e-6 cfeed=150f lchoke=300p cshunt=7f cblock=1p lseries=39.4p lshunt=120p cdec=10p rdamp=5

* dropping resistors
* One per side, so that the choke sees rdrop in both modes below the band.
* The contact resistance of about 0.9 ohm at 10 um scales with the width.
* This is the collectors' loss below the band as well as their DC drop.
xrdp vcc feedp gnd rsil w={wdrop} l={(rdrop-9e-6/wdrop)/7*wdrop} b=0
xrdn vcc feedn gnd rsil w={wdrop} l={(rdrop-9e-6/wdrop)/7*wdrop} b=0

* RF bypass at the choke tops
* This keeps rdrop off the collectors at 135 GHz. The choke and this cap
* resonate near 25 GHz, where rdrop damps them.
xcfp feedp gnd cap_cmim w={sqrt(cfeed/1.5e-3)} l={sqrt(cfeed/1.5e-3)}
xcfn feedn gnd cap_cmim w={sqrt(cfeed/1.5e-3)} l={sqrt(cfeed/1.5e-3)}

* chokes
xlcp inp feedp inductor l={lchoke}
xlcn inn feedn inductor l={lchoke}

* shunt capacitance at the collectors
xcsp inp gnd cap_cmim w={sqrt(cshunt/1.5e-3)} l={sqrt(cshunt/1.5e-3)}
xcsn inn gnd cap_cmim w={sqrt(cshunt/1.5e-3)} l={sqrt(cshunt/1.5e-3)}

* DC blocks and series inductors toward the next emitters
xcbp inp blockp cap_cmim w={sqrt(cblock/1.5e-3)} l={sqrt(cblock/1.5e-3)}
xcbn inn blockn cap_cmim w={sqrt(cblock/1.5e-3)} l={sqrt(cblock/1.5e-3)}
xlsp blockp outp inductor l={lseries}
xlsn blockn outn inductor l={lseries}

* shunt inductors at the next emitters, also their DC return
xlhp outp gnd inductor l={lshunt}
xlhn outn gnd inductor l={lshunt}

* supply decaps
* The large decap carries a damping resistor so that it cannot ring with the
* external supply feed. With 2 pF the feed still rang a few mV into each
* 0.5 ns level of the power sweep as the drivers' current clamped up, so each
* interstage carries 10 pF behind 5 ohm.
xcrf vcc gnd cap_cmim w={sqrt(200e-15/1.5e-3)} l={sqrt(200e-15/1.5e-3)}
xcdec vcc damp cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrdamp damp gnd gnd rsil w=10e-6 l={(rdamp-0.9)/7*10e-6} b=0
.ends match_mid
