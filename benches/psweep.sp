* JELPA power sweep, a staircase of 20 levels at 135 GHz
.include cells/pa.sp
.param iref=100u
.param fc=135e9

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
iref 0 iref_source {iref}
viref iref_source iref 0
rref iref 0 1meg

* 2 x 50 ohm antiphase source
* Available power from -40 to +12.45 dBm: two small-signal levels at -40
* and -36 dBm, then 18 levels of 2.35 dB from -27.5 dBm, each held 0.5 ns
* after a 0.1 ns start, with 10 ps edges. The top lies 9 dB or more past the
* input 1 dB point at every corner, so that an amplifier whose 1 dB point
* lies up to 3 dB higher still runs 6 dB past it. The values are the
* open-circuit amplitude of each side, sqrt(200 P) with P in watts.
venvelope envelope 0 pwl(
+ 0 0 100p 0.00447214 600p 0.00447214 610p 0.00708786 1100p 0.00708786 1110p 0.0188588
+ 1600p 0.0188588 1610p 0.0247181 2100p 0.0247181 2110p 0.0323978 2600p 0.0323978
+ 2610p 0.0424634 3100p 0.0424634 3110p 0.0556564 3600p 0.0556564 3610p 0.0729483
+ 4100p 0.0729483 4110p 0.0956126 4600p 0.0956126 4610p 0.125318 5100p 0.125318 5110p 0.164254
+ 5600p 0.164254 5610p 0.215286 6100p 0.215286 6110p 0.282173 6600p 0.282173 6610p 0.369841
+ 7100p 0.369841 7110p 0.484747 7600p 0.484747 7610p 0.635353 8100p 0.635353 8110p 0.832751
+ 8600p 0.832751 8610p 1.09148 9100p 1.09148 9110p 1.43059 9600p 1.43059 9610p 1.87506
+ )
bsourcep sourcep 0 v = v(envelope)*sin(2*pi*fc*time)
bsourcen sourcen 0 v = -v(sourcep)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* 2 x 50 ohm load
rloadp outp 0 50
rloadn outn 0 50

xpa inp inn outp outn vcc_out vcc_drv vcc_bias iref 0 pa

* Integrate with trap at a 0.1 ps largest step, which halving moves the
* swing ratio by under 0.005 at slow_cold
.option method=trap
.control

* Save what the post reads: ports, supplies, and each device row's nodes,
* terminal straps and transport current. The drivers' straps sit in their
* cells, the stack's in pa.sp on its ports. [ic] of each m-copy device is the
* transport current of all its copies. The stack's device probes vanish once
* the stack is drawn and its devices are renumbered.
save v(sourcep) v(sourcen) v(inp) v(inn) v(outp) v(outn) v(iref) i(vout) i(vdrive) i(vbias) i(viref)
+ v(xpa.xd0.ep) v(xpa.xd0.en) v(xpa.xd0.cp) v(xpa.xd0.cn) @r.xpa.xd0.remitterp[i]
+ @r.xpa.xd0.rcollectorp[i] @r.xpa.xd0.remittern[i] @r.xpa.xd0.rcollectorn[i]
+ @q.xpa.xd0.xqp.qnpn13g2[ic] @q.xpa.xd0.xqn.qnpn13g2[ic] v(xpa.xd1.ep) v(xpa.xd1.en) v(xpa.xd1.cp)
+ v(xpa.xd1.cn) @r.xpa.xd1.remitterp[i] @r.xpa.xd1.rcollectorp[i] @r.xpa.xd1.remittern[i]
+ @r.xpa.xd1.rcollectorn[i] @q.xpa.xd1.xqp.qnpn13g2[ic] @q.xpa.xd1.xqn.qnpn13g2[ic] v(xpa.xd2.ep)
+ v(xpa.xd2.en) v(xpa.xd2.cp) v(xpa.xd2.cn) @r.xpa.xd2.remitterp[i] @r.xpa.xd2.rcollectorp[i]
+ @r.xpa.xd2.remittern[i] @r.xpa.xd2.rcollectorn[i] @q.xpa.xd2.xqp.qnpn13g2[ic]
+ @q.xpa.xd2.xqn.qnpn13g2[ic] v(xpa.xd3.ep) v(xpa.xd3.en) v(xpa.xd3.cp) v(xpa.xd3.cn)
+ @r.xpa.xd3.remitterp[i] @r.xpa.xd3.rcollectorp[i] @r.xpa.xd3.remittern[i]
+ @r.xpa.xd3.rcollectorn[i] @q.xpa.xd3.xqp.qnpn13g2[ic] @q.xpa.xd3.xqn.qnpn13g2[ic] v(xpa.lowep)
+ v(xpa.lowen) v(xpa.lowcp) v(xpa.lowcn) @r.xpa.rstackemitterp[i] @r.xpa.rstackcollectorp[i]
+ @r.xpa.rstackemittern[i] @r.xpa.rstackcollectorn[i] @q.xpa.xstack.xlowp.qnpn13g2[ic]
+ @q.xpa.xstack.xlown.qnpn13g2[ic] v(xpa.upep) v(xpa.upen) v(xpa.upcp) v(xpa.upcn)
+ @r.xpa.rstackupperemitterp[i] @r.xpa.rstackuppercollectorp[i] @r.xpa.rstackupperemittern[i]
+ @r.xpa.rstackuppercollectorn[i] @q.xpa.xstack.xupp.qnpn13g2[ic] @q.xpa.xstack.xupn.qnpn13g2[ic]
tran 0.1p 10.1n 0 0.1p
set wr_singlescale
set wr_vecnames
wrdata psweep.txt v(sourcep) v(sourcen) v(inp) v(inn) v(outp) v(outn) v(iref) i(vout) i(vdrive)
+ i(vbias) i(viref) v(xpa.xd0.ep) v(xpa.xd0.en) v(xpa.xd0.cp) v(xpa.xd0.cn) @r.xpa.xd0.remitterp[i]
+ @r.xpa.xd0.rcollectorp[i] @r.xpa.xd0.remittern[i] @r.xpa.xd0.rcollectorn[i]
+ @q.xpa.xd0.xqp.qnpn13g2[ic] @q.xpa.xd0.xqn.qnpn13g2[ic] v(xpa.xd1.ep) v(xpa.xd1.en) v(xpa.xd1.cp)
+ v(xpa.xd1.cn) @r.xpa.xd1.remitterp[i] @r.xpa.xd1.rcollectorp[i] @r.xpa.xd1.remittern[i]
+ @r.xpa.xd1.rcollectorn[i] @q.xpa.xd1.xqp.qnpn13g2[ic] @q.xpa.xd1.xqn.qnpn13g2[ic] v(xpa.xd2.ep)
+ v(xpa.xd2.en) v(xpa.xd2.cp) v(xpa.xd2.cn) @r.xpa.xd2.remitterp[i] @r.xpa.xd2.rcollectorp[i]
+ @r.xpa.xd2.remittern[i] @r.xpa.xd2.rcollectorn[i] @q.xpa.xd2.xqp.qnpn13g2[ic]
+ @q.xpa.xd2.xqn.qnpn13g2[ic] v(xpa.xd3.ep) v(xpa.xd3.en) v(xpa.xd3.cp) v(xpa.xd3.cn)
+ @r.xpa.xd3.remitterp[i] @r.xpa.xd3.rcollectorp[i] @r.xpa.xd3.remittern[i]
+ @r.xpa.xd3.rcollectorn[i] @q.xpa.xd3.xqp.qnpn13g2[ic] @q.xpa.xd3.xqn.qnpn13g2[ic] v(xpa.lowep)
+ v(xpa.lowen) v(xpa.lowcp) v(xpa.lowcn) @r.xpa.rstackemitterp[i] @r.xpa.rstackcollectorp[i]
+ @r.xpa.rstackemittern[i] @r.xpa.rstackcollectorn[i] @q.xpa.xstack.xlowp.qnpn13g2[ic]
+ @q.xpa.xstack.xlown.qnpn13g2[ic] v(xpa.upep) v(xpa.upen) v(xpa.upcp) v(xpa.upcn)
+ @r.xpa.rstackupperemitterp[i] @r.xpa.rstackuppercollectorp[i] @r.xpa.rstackupperemittern[i]
+ @r.xpa.rstackuppercollectorn[i] @q.xpa.xstack.xupp.qnpn13g2[ic] @q.xpa.xstack.xupn.qnpn13g2[ic]
.endc
.end
