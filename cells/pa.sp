* JELPA amplifier
.subckt pa inp inn outp outn vcc_out vcc_drv vcc_bias iref gnd leadscale=1

* Estimated lead and ground-return inductances from the floorplan sketch.
* Each base decap and C_b plate reaches its stage ground through about 20 um
* of metal (lead), and each stage ground reaches the ground plane through its
* via field (return). leadscale sweeps them for the stability sweep.
.param lead={max(leadscale*10p, 0.01p)}
.param return={max(leadscale*3p, 0.01p)}

* Each C_b plate reaches the stack ground through its own strap of about
* 12 um (6 pH), because the swing split follows C_b / (1 - w^2 L C_b), and a
* longer lead magnifies the cap corner of C_b in the split.
.param leadcb={max(leadscale*6p, 0.01p)}

* bias
xbias iref vcc_bias gnd vb0 vb1 vb2 vb3 vblow vbhigh bias

* Dropping resistors of 15, 4, 2 and 1 ohm (in mid0 to mid3) feed the
* collectors of D0 to D3. At slow_hot the drivers' collectors reach their
* knee before the stack does, so D1 to D3 drop under 40 mV at oP1dB and
* their resistors only damp the chokes' 25 GHz resonance. D0 keeps 15 ohm
* (about 55 mV): with 10 ohm the overdriven D1 stopped the power sweep at
* fast_hot (timestep too small).

* input match and D0
* Every driver's emitter returns to ground through 44 to 56 pH (0.35 to 0.45
* ohm), so that the metal does not hold its clamp back from lifting the DC
* current with the drive.
xmin inp inn e0p e0n ground0 match_in cser=1p lshunt=56p cshunt=15f
xd0 e0p e0n c0p c0n vb0 ground0 plate0p plate0n driver_tied devices=2 nx=2 lstrap=0.2p ctie=1p rtie=40
+ rfeed=200

* D1
xmid0 c0p c0n e1p e1n vcc_drv ground1 match_mid rdrop=15 lchoke=300p cshunt=3f cblock=1p lseries=78p
+ lshunt=47p
xd1 e1p e1n c1p c1n vb1 ground1 plate1p plate1n driver_tied devices=1 nx=10 lstrap=0.2p ctie=1p rtie=40
+ rfeed=200

* D2
xmid1 c1p c1n e2p e2n vcc_drv ground2 match_mid rdrop=4 lchoke=300p cshunt=7f cblock=1p lseries=39.4p
+ lshunt=44p
xd2 e2p e2n c2p c2n vb2 ground2 plate2p plate2n driver_tied devices=2 nx=10 lstrap=0.2p ctie=1p rtie=40
+ rfeed=200

* D3
* Its two base decaps share one plate, so the differential mode sees the
* 8 pF decaps in series and the common mode the 10 ohm leg to the leads.
* Its base feeds are 34 ohm, not 30, because with its collector fed through
* 1 ohm the vb_drv3 follower rang more after a load step (ring ratio 0.432
* against 0.423 at fast_hot); 34 ohm gives 0.419.
xmid2 c2p c2n e3p e3n vcc_drv ground3 match_mid rdrop=2 wdrop=20e-6 lchoke=300p cshunt=5.5f cblock=1p
+ lseries=19.7p lshunt=60p
xd3 e3p e3n c3p c3n vb3 ground3 plate3 plate3 driver devices=4 nx=10 cdec=8p rdec=0.15 wdec=120e-6
+ rfeed=34 cwire=6f
xleg3 plate3 leg3 gnd rsil w=10e-6 l={(10-0.9)/7*10e-6} b=0

* output stack
* The stack's emitter return is the 20 pH shunt inductor of mid3, 0.16 ohm.
xmid3 c3p c3n e4p e4n vcc_drv ground4 match_mid rdrop=1 wdrop=40e-6 cfeed=200f lchoke=200p cshunt=1f
+ cblock=1p lseries=12.1p lshunt=20p
xstack lowep lowen lowcp lowcn upep upen upcp upcn vblow vbhigh ground4 plate4p plate4n platecbp platecbn
+ stack

* stack terminal straps
* The posts read each row's currents here, on the stack's ports, and name the
* rows after the strap (rstack lower row, rstackupper upper row).
rstackemitterp e4p lowep 10m
rstackemittern e4n lowen 10m
rstackcollectorp lowcp midp 10m
rstackcollectorn lowcn midn 10m
rstackupperemitterp midp upep 10m
rstackupperemittern midn upen 10m
rstackuppercollectorp upcp colp 10m
rstackuppercollectorn upcn coln 10m

xmout colp coln midp midn outp outn vcc_out ground5 match_out

* leads from each decap plate to its stage ground
xlead0p plate0p ground0 inductor l={lead}
xlead0n plate0n ground0 inductor l={lead}
xlead1p plate1p ground1 inductor l={lead}
xlead1n plate1n ground1 inductor l={lead}
xlead2p plate2p ground2 inductor l={lead}
xlead2n plate2n ground2 inductor l={lead}
xlead3p leg3 ground3 inductor l={lead}
xlead3n leg3 ground3 inductor l={lead}
xlead4p plate4p ground4 inductor l={lead}
xlead4n plate4n ground4 inductor l={lead}
xleadcbp platecbp ground4 inductor l={leadcb}
xleadcbn platecbn ground4 inductor l={leadcb}

* stage ground returns
xreturn0 ground0 gnd inductor l={return}
xreturn1 ground1 gnd inductor l={return}
xreturn2 ground2 gnd inductor l={return}
xreturn3 ground3 gnd inductor l={return}
xreturn4 ground4 gnd inductor l={return}
xreturn5 ground5 gnd inductor l={return}
.ends pa
