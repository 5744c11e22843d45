* JELPA ring-down after kicks at every interstage node, leads doubled
.include cells/pa.sp
.param iref=100u
.param sign=-1

* supplies through 0.5 nH and 0.5 ohm
vout out_supply 0 {vdd}
lout out_supply out_feed 0.5n
rout out_feed vcc_out 0.5
vdrive drive_supply 0 {vdrv}
ldrive drive_supply drive_feed 0.5n
rdrive drive_feed vcc_drv 0.5
vbias bias_supply 0 {vdd}
lbias bias_supply bias_feed 0.5n
rbias bias_feed vcc_bias 0.5

* reference current with 1 Mohm beside it
iref 0 iref {iref}
rref iref 0 1meg

* input off, ports terminated
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xpa inp inn outp outn vcc_out vcc_drv vcc_bias iref 0 pa leadscale=2

* kicks
* Each interstage pair takes a 2 ps triangle of 5 mA into its p node and
* sign times that into its n node (sign -1 differential, +1 common mode).
* The pairs are kicked 40 ps apart from 0.2 ns, so that no two kicks cancel,
* and the top-level names reach the pa's internal nodes.
ikick0p 0 xpa.e0p pwl(200p 0 201p 5m 202p 0)
ikick0n 0 xpa.e0n pwl(200p 0 201p {sign*5m} 202p 0)
ikick1p 0 xpa.c0p pwl(240p 0 241p 5m 242p 0)
ikick1n 0 xpa.c0n pwl(240p 0 241p {sign*5m} 242p 0)
ikick2p 0 xpa.e1p pwl(280p 0 281p 5m 282p 0)
ikick2n 0 xpa.e1n pwl(280p 0 281p {sign*5m} 282p 0)
ikick3p 0 xpa.c1p pwl(320p 0 321p 5m 322p 0)
ikick3n 0 xpa.c1n pwl(320p 0 321p {sign*5m} 322p 0)
ikick4p 0 xpa.e2p pwl(360p 0 361p 5m 362p 0)
ikick4n 0 xpa.e2n pwl(360p 0 361p {sign*5m} 362p 0)
ikick5p 0 xpa.c2p pwl(400p 0 401p 5m 402p 0)
ikick5n 0 xpa.c2n pwl(400p 0 401p {sign*5m} 402p 0)
ikick6p 0 xpa.e3p pwl(440p 0 441p 5m 442p 0)
ikick6n 0 xpa.e3n pwl(440p 0 441p {sign*5m} 442p 0)
ikick7p 0 xpa.c3p pwl(480p 0 481p 5m 482p 0)
ikick7n 0 xpa.c3n pwl(480p 0 481p {sign*5m} 482p 0)
ikick8p 0 xpa.e4p pwl(520p 0 521p 5m 522p 0)
ikick8n 0 xpa.e4n pwl(520p 0 521p {sign*5m} 522p 0)
ikick9p 0 xpa.midp pwl(560p 0 561p 5m 562p 0)
ikick9n 0 xpa.midn pwl(560p 0 561p {sign*5m} 562p 0)
ikick10p 0 xpa.colp pwl(600p 0 601p 5m 602p 0)
ikick10n 0 xpa.coln pwl(600p 0 601p {sign*5m} 602p 0)

* Trap, not gear, with a 0.1 ps step, because gear damps a growing 135 GHz
* mode numerically once its step grows.
.option method=trap
.control
save v(outp) v(outn) v(xpa.e0p) v(xpa.e0n) v(xpa.c0p) v(xpa.c0n) v(xpa.e1p) v(xpa.e1n)
+ v(xpa.c1p) v(xpa.c1n) v(xpa.e2p) v(xpa.e2n) v(xpa.c2p) v(xpa.c2n) v(xpa.e3p) v(xpa.e3n)
+ v(xpa.c3p) v(xpa.c3n) v(xpa.e4p) v(xpa.e4n) v(xpa.midp) v(xpa.midn) v(xpa.colp) v(xpa.coln)
set wr_singlescale
set wr_vecnames

* differential kicks
tran 0.1p 2.2n 0 0.1p
wrdata quiet_internal_differential.txt v(outp) v(outn) v(xpa.e0p) v(xpa.e0n) v(xpa.c0p) v(xpa.c0n)
+ v(xpa.e1p) v(xpa.e1n) v(xpa.c1p) v(xpa.c1n) v(xpa.e2p) v(xpa.e2n) v(xpa.c2p) v(xpa.c2n)
+ v(xpa.e3p) v(xpa.e3n) v(xpa.c3p) v(xpa.c3n) v(xpa.e4p) v(xpa.e4n) v(xpa.midp) v(xpa.midn)
+ v(xpa.colp) v(xpa.coln)

* common-mode kicks
alterparam sign=1
reset
tran 0.1p 2.2n 0 0.1p
wrdata quiet_internal_common.txt v(outp) v(outn) v(xpa.e0p) v(xpa.e0n) v(xpa.c0p) v(xpa.c0n)
+ v(xpa.e1p) v(xpa.e1n) v(xpa.c1p) v(xpa.c1n) v(xpa.e2p) v(xpa.e2n) v(xpa.c2p) v(xpa.c2n)
+ v(xpa.e3p) v(xpa.e3n) v(xpa.c3p) v(xpa.c3n) v(xpa.e4p) v(xpa.e4n) v(xpa.midp) v(xpa.midn)
+ v(xpa.colp) v(xpa.coln)
.endc
.end
