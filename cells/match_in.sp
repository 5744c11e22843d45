* Input match
.subckt match_in inp inn outp outn gnd cser=1p lshunt=300p cshunt=15f

* series caps from the pads
xcp inp outp cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}
xcn inn outn cap_cmim w={sqrt(cser/1.5e-3)} l={sqrt(cser/1.5e-3)}

* shunt inductors at the D0 emitters, also their DC return
xlp outp gnd inductor l={lshunt}
xln outn gnd inductor l={lshunt}

* shunt caps at the D0 emitters
* The emitter looks inductive in place, so its parallel resistance is higher
* than its series resistance. These caps cancel that susceptance and the
* shunt inductor's, which brings the emitter closest to the 50 ohm pads.
xcsp outp gnd cap_cmim w={sqrt(cshunt/1.5e-3)} l={sqrt(cshunt/1.5e-3)}
xcsn outn gnd cap_cmim w={sqrt(cshunt/1.5e-3)} l={sqrt(cshunt/1.5e-3)}
.ends match_in
