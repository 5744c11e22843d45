* JELPA bias drift under 30 ns of overdrive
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
* +10 dBm available, which lies 6 dB or more past the input 1 dB point at
* every corner. The drive starts at 1 ns with a 100 ps ramp and is held for
* 30 ns.
.param amplitude=1.41421
bsourcep sourcep 0 v = {amplitude}*min(max(time-1n, 0)/100p, 1)*sin(2*pi*fc*time)
bsourcen sourcen 0 v = -v(sourcep)
rsourcep sourcep inp 50
rsourcen sourcen inn 50

* 2 x 50 ohm load
rloadp outp 0 50
rloadn outn 0 50

xpa inp inn outp outn vcc_out vcc_drv vcc_bias iref 0 pa

.option method=gear maxord=2
.control
save v(xpa.vb0) v(xpa.vb1) v(xpa.vb2) v(xpa.vb3) v(xpa.vblow) v(xpa.vbhigh) 
tran 0.1p 31.1n 0 0.3p
set wr_singlescale
set wr_vecnames
wrdata overdrive.txt v(xpa.vb0) v(xpa.vb1) v(xpa.vb2) v(xpa.vb3) v(xpa.vblow) v(xpa.vbhigh) 
.endc
.end
