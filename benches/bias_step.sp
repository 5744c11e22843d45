* JELPA bias loops: a small load step on each bias output
.include cells/pa.sp
.param iref=100u
.param step=10u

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

* input off, ports terminated
rsourcep inp 0 50
rsourcen inn 0 50
rloadp outp 0 50
rloadn outn 0 50

xpa inp inn outp outn vcc_out vcc_drv vcc_bias iref 0 pa

* load steps of 10 uA with 10 ps edges, a tenth of each follower's sink, so
* that every loop stays linear. The run starts from the DC operating point;
* each step is drawn from one bias output 20 ns after the last, and vb_high,
* the slowest loop, has 80 ns. The post reads the outputs and start times
* from these lines.
istep0 xpa.vb0 0 pwl(0 0 1n 0 1.01n {step})
istep1 xpa.vb1 0 pwl(0 0 21n 0 21.01n {step})
istep2 xpa.vb2 0 pwl(0 0 41n 0 41.01n {step})
istep3 xpa.vb3 0 pwl(0 0 61n 0 61.01n {step})
isteplow xpa.vblow 0 pwl(0 0 81n 0 81.01n {step})
istephigh xpa.vbhigh 0 pwl(0 0 101n 0 101.01n {step})

.option method=gear maxord=2
.control
save v(xpa.vb0) v(xpa.vb1) v(xpa.vb2) v(xpa.vb3) v(xpa.vblow) v(xpa.vbhigh)
tran 1p 181n 0 5p
set wr_singlescale
set wr_vecnames
wrdata bias_step.txt v(xpa.vb0) v(xpa.vb1) v(xpa.vb2) v(xpa.vb3) v(xpa.vblow) v(xpa.vbhigh)
.endc
.end
