* JELPA stack current gain alpha at small signal and at oP1dB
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
* Available power from -40 to +6 dBm: two small-signal levels at -40 and
* -36 dBm, then 8 levels of 5.14 dB from -30 dBm, each held 0.3 ns after a
* 0.1 ns start, with 10 ps edges (open-circuit amplitude a side).
venvelope envelope 0 pwl(
+ 0 0 100p 0.00447214 400p 0.00447214 410p 0.00708786 700p 0.00708786 710p 0.0141421
+ 1000p 0.0141421 1010p 0.0255657 1300p 0.0255657 1310p 0.0462169
+ 1600p 0.0462169 1610p 0.0835494 1900p 0.0835494 1910p 0.151038 2200p 0.151038 2210p 0.273042
+ 2500p 0.273042 2510p 0.493597 2800p 0.493597 2810p 0.892308
+ )
bsourcep sourcep 0 v = v(envelope)*sin(2*pi*fc*time)
bsourcen sourcen 0 v = -v(sourcep)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* 2 x 50 ohm load
rloadp outp 0 50
rloadn outn 0 50

xpa inp inn outp outn vcc_out vcc_drv vcc_bias iref 0 pa

.option method=gear maxord=2
.control

* small-signal device values of the upper p row (m copies together)
* These probes reach inside the stack, so they vanish once the stack is drawn
* and its devices are renumbered. They stay until the drawn cell is simulated.
op
let cpi = @q.xpa.xstack.xupp.qnpn13g2[cbe]
let cmu = @q.xpa.xstack.xupp.qnpn13g2[cbc]
let gx = @q.xpa.xstack.xupp.qnpn13g2[gx]
let rb = 1/gx
let cb_ff = @c.xpa.xstack.xcbp.c1[capacitance]*1e15
let cpi_ff = cpi*1e15
let cmu_ff = cmu*1e15
echo "upper_cpi_ff = $&cpi_ff"
echo "upper_cmu_ff = $&cmu_ff"
echo "upper_rb_ohm = $&rb"
echo "upper_cb_ff = $&cb_ff"

* upper row nodes and its terminal straps in pa.sp
save v(sourcep) v(sourcen) v(inp) v(inn) v(outp) v(outn) v(xpa.upep) v(xpa.upen) v(xpa.upcp)
+ v(xpa.upcn) @r.xpa.rstackupperemitterp[i] @r.xpa.rstackupperemittern[i]
+ @r.xpa.rstackuppercollectorp[i] @r.xpa.rstackuppercollectorn[i]
tran 0.1p 3.1n 0 0.2p
set wr_singlescale
set wr_vecnames
wrdata alpha.txt v(sourcep) v(sourcen) v(inp) v(inn) v(outp) v(outn) v(xpa.upep) v(xpa.upen)
+ v(xpa.upcp) v(xpa.upcn) @r.xpa.rstackupperemitterp[i] @r.xpa.rstackupperemittern[i]
+ @r.xpa.rstackuppercollectorp[i] @r.xpa.rstackuppercollectorn[i]
.endc
.end
