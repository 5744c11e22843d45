* JELPA amplifier
.subckt pa inp inn outp outn vcc_out vcc_drv vcc_bias iref gnd leadscale=1

* Estimated lead and ground-return inductances from the floorplan sketch.
* Each base decap and C_b plate reaches its stage ground through about 20 um
* of metal (lead), and each stage ground reaches the ground plane through its
* via field (return). leadscale sweeps them for the stability sweep.
.param lead={max(leadscale*10p, 0.01p)}
.param return={max(leadscale*3p, 0.01p)}

* bias
xbias iref vcc_bias gnd vb1 vb2 vb3 vblow vbhigh bias ccomp=0.1p rfeed_high=700
+ rsil3=372 rppd3=193 rsil4=281 rppd4=166 rtop=297 rbottom=203

* input match and D0
xmin inp inn e0p e0n ground0 match_in cser=43.5f lshunt=159p
xd0 e0p e0n c0p c0n vb1 ground0 plate0p plate0n driver devices=2 nx=2 cdec=140f

* D1
xmid0 c0p c0n e1p e1n vcc_drv ground1 match_mid lchoke=56.3p cser=14.6f lshunt=52.9p
xd1 e1p e1n c1p c1n vb1 ground1 plate1p plate1n driver devices=2 nx=5 cdec=140f

* D2
xmid1 c1p c1n e2p e2n vcc_drv ground2 match_mid lchoke=56.3p cser=14.6f lshunt=52.9p
xd2 e2p e2n c2p c2n vb2 ground2 plate2p plate2n driver devices=2 nx=10 cdec=140f

* D3
xmid2 c2p c2n e3p e3n vcc_drv ground3 match_mid lchoke=300p cser=2p lshunt=77.8p
xd3 e3p e3n c3p c3n vb3 ground3 plate3p plate3n driver devices=4 nx=10 cdec=140f rfeed=100

* output stack
xmid3 c3p c3n e4p e4n vcc_drv ground4 match_mid lchoke=11p cser=70f lshunt=12p cdec=2p rdamp=15
xstack e4p e4n midp midn colp coln vblow vbhigh ground4 plate4p plate4n platecbp platecbn stack
xmout colp coln midp midn outp outn vcc_out ground5 match_out

* leads from each decap plate to its stage ground
xlead0p plate0p ground0 inductor l={lead}
xlead0n plate0n ground0 inductor l={lead}
xlead1p plate1p ground1 inductor l={lead}
xlead1n plate1n ground1 inductor l={lead}
xlead2p plate2p ground2 inductor l={lead}
xlead2n plate2n ground2 inductor l={lead}
xlead3p plate3p ground3 inductor l={lead}
xlead3n plate3n ground3 inductor l={lead}
xlead4p plate4p ground4 inductor l={lead}
xlead4n plate4n ground4 inductor l={lead}
xleadcbp platecbp ground4 inductor l={lead}
xleadcbn platecbn ground4 inductor l={lead}

* stage ground returns
xreturn0 ground0 gnd inductor l={return}
xreturn1 ground1 gnd inductor l={return}
xreturn2 ground2 gnd inductor l={return}
xreturn3 ground3 gnd inductor l={return}
xreturn4 ground4 gnd inductor l={return}
xreturn5 ground5 gnd inductor l={return}
.ends pa
