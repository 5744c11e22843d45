* Bias cell
.subckt bias iref vcc gnd vb_drv0 vb_drv1 vb_drv2 vb_drv3 vb_low vb_high
+ rwidlar=540 r_drv0=1152 r_drv1=206 r_drv2=183 r_drv3=546 r_low=210 units_flat=2
+ rb_drv0=3.0k rb_drv1=7.95k rb_drv2=15.6k rb_drv3=4.53k rb_low=3.06k
+ rdiv=4.4k rsense=30 units_load=8 units_pass=10 rbleed=22k rdegen=1.5k nx_offset=9 m_offset=5 rzero=10k cmiller=1p cstart=0.5p
+ ccomp=0.3p cdec=1p rdamp=100 cdec_high=10p rdamp_high=40 cdec_vcc=10p rdamp_vcc=3 cwire=2f

* Each output sits at the Vbe of its reference HBT plus the drop of the
* reference resistor, and that drop is a PMOS copy of the Widlar current. With
* the resistor at rwidlar x 6 / units it equals Vbe(master) - Vbe(Widlar copy),
* so Is and the sheet resistance cancel and the stage runs at
* 0.05 mA x units per emitter. The units sit about 20% above each stage's
* density, and the resistors are trimmed below that value to take up the
* stages' emitter resistance and self-heating.

* master and beta helper
xqm iref vbm gnd gnd npn13G2 nx=1
xqh vcc iref vbm gnd npn13G2 nx=1
xrh vbm gnd gnd rppd w=0.5e-6 l=77e-6 b=0

* Widlar copy
xqc pg vbm ew gnd npn13G2 nx=3
xrw ew gnd gnd rppd w=2e-6 l={(rwidlar-35)/129.6*1e-6} b=0

* PMOS mirror, 6 units
* cstart holds pg low while vcc ramps, so the copies start on.
xcs pg gnd cap_cmim w={sqrt(cstart/1.5e-3)} l={sqrt(cstart/1.5e-3)}
xmp pg pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=6 as=2.04p ad=2.04p ps=12.7u pd=12.7u

* D0 reference, 3 units for 0.15 mA per emitter
* D0 runs class AB at a low density: its clamp lifts its current with the
* drive, so its gain rises toward Psat and makes up the droop of the rows
* after it.
xm0 x0 pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=3 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqr0 x0 br0 er0 gnd npn13G2 nx=1
xrb0 vb_drv0 br0 gnd rppd w=0.5e-6 l={(rb_drv0-140)/514*1e-6} b=0
xrr0 er0 gnd gnd rppd w=2e-6 l={(r_drv0-35)/129.6*1e-6} b=0
xqf0 vcc x0 vb_drv0 gnd npn13G2 nx=1
xqs0 vb_drv0 vbm gnd gnd npn13G2 nx=1
xcc0 x0 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}
xcd0 vb_drv0 d0 cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrd0 d0 gnd gnd rppd w=2e-6 l={(rdamp-35)/129.6*1e-6} b=0

* D1 reference, 16 units for about 0.55 mA per emitter at tt
* D1 and D2 run class A with room for the swing that the amplifier's Psat
* asks of them, so that neither droops before the stack saturates. Their
* reference resistors are rsil, like D3's, so their density rises with
* temperature, where their fT falls.
xm1 x1 pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=16 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqr1 x1 br1 er1 gnd npn13G2 nx=1
xrb1 vb_drv1 br1 gnd rppd w=0.5e-6 l={(rb_drv1-140)/514*1e-6} b=0
xrr1 er1 gnd gnd rsil w=1e-6 l={(r_drv1-9)/7*1e-6} b=0
xqf1 vcc x1 vb_drv1 gnd npn13G2 nx=1
xqs1 vb_drv1 vbm gnd gnd npn13G2 nx=1
xcc1 x1 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}
xcd1 vb_drv1 d1 cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrd1 d1 gnd gnd rppd w=2e-6 l={(rdamp-35)/129.6*1e-6} b=0

* D2 reference, 18 units for about 0.55 mA per emitter at tt
xm2 x2 pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=18 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqr2 x2 br2 er2 gnd npn13G2 nx=1
xrb2 vb_drv2 br2 gnd rppd w=0.5e-6 l={(rb_drv2-140)/514*1e-6} b=0
xrr2 er2 gnd gnd rsil w=1e-6 l={(r_drv2-9)/7*1e-6} b=0
xqf2 vcc x2 vb_drv2 gnd npn13G2 nx=1
xqs2 vb_drv2 vbm gnd gnd npn13G2 nx=1
xcc2 x2 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}
xcd2 vb_drv2 d2 cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrd2 d2 gnd gnd rppd w=2e-6 l={(rdamp-35)/129.6*1e-6} b=0

* D3 reference, 6 units, 0.23 mA per emitter at tt (0.29 at slow_hot)
* Its reference resistor is rsil, whose tc1 of 3.1e-3 per K lets the drop grow
* faster than kT/q, so the density rises with temperature as the output stage's
* clamp needs (0.18 mA per emitter at -20 C, 0.25 at 85 C).
xm3 x3 pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=6 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqr3 x3 br3 er3 gnd npn13G2 nx=1
xrb3 vb_drv3 br3 gnd rppd w=0.5e-6 l={(rb_drv3-140)/514*1e-6} b=0
xrr3 er3 gnd gnd rsil w=1e-6 l={(r_drv3-9)/7*1e-6} b=0
xqf3 vcc x3 vb_drv3 gnd npn13G2 nx=1
xqs3 vb_drv3 vbm gnd gnd npn13G2 nx=1
xcc3 x3 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}
xcd3 vb_drv3 d3 cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrd3 d3 gnd gnd rppd w=2e-6 l={(rdamp-35)/129.6*1e-6} b=0

* stack lower reference, 8 units, 0.25 mA per emitter at tt
* rsil again, for 0.21 mA per emitter at -20 C and 0.30 at 85 C.
* Two units of the error-pair load, about 50 uA from the master, flow in r_low.
* That drop does not scale with temperature as the rest does, which takes out
* the HBT emitter resistance that the stage drops and the reference does not.
xm4 x4 pg vcc vcc sg13_hv_pmos w=6u l=1u ng=1 m=8 as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqr4 x4 br4 er4 gnd npn13G2 nx=1
xrb4 vb_low br4 gnd rppd w=0.5e-6 l={(rb_low-140)/514*1e-6} b=0
xrr4 er4 gnd gnd rsil w=1e-6 l={(r_low-9)/7*1e-6} b=0
xmf4 er4 l2 vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m={units_flat} as=2.04p ad=2.04p ps=12.7u pd=12.7u
xqf4 vcc x4 vb_low gnd npn13G2 nx=1
xqs4 vb_low vbm gnd gnd npn13G2 nx=1
xcc4 x4 gnd cap_cmim w={sqrt(ccomp/1.5e-3)} l={sqrt(ccomp/1.5e-3)}
xcd4 vb_low d4 cap_cmim w={sqrt(cdec/1.5e-3)} l={sqrt(cdec/1.5e-3)}
xrd4 d4 gnd gnd rppd w=2e-6 l={(rdamp-35)/129.6*1e-6} b=0

* stack upper reference
xrt vcc ref gnd rppd w=1e-6 l={(rdiv-70)/260*1e-6} b=0
xrb ref s1 gnd rppd w=1e-6 l={(rdiv-70)/260*1e-6} b=0
xqda s1 s1 s2 gnd npn13G2 nx=1
xqdb s2 s2 gnd gnd npn13G2 nx=1

* level shifters
* qa holds nx_offset x m_offset emitters (45) against one in qb, so vb_high
* sits VT ln 45 (98 mV at 27 C) above ref. That centres the stack's split at its
* oP1dB current, where the upper Vbe has risen about 70 mV and the upper base
* feeds drop 40 mV more than at rest (row vce_imbalance).
xqa vcc ref ae gnd npn13G2 nx={nx_offset} m={m_offset}
xqsa ae vbm gnd gnd npn13G2 nx=1
xqb vcc vb_high be gnd npn13G2 nx=1
xqsb be vbm gnd gnd npn13G2 nx=1
xqhs vcc h he gnd npn13G2 nx=1
xqss he vbm gnd gnd npn13G2 nx=1

* error pairs with one mirror load
* The second pair is three copies of the first, so the loop settles at
* vb_high = ref + 3 x (h - vb_high), which is ref plus three times the drop of
* rsense. With rsense at a sixth of the upper base feed, vb_high would rise by
* that feed's whole drop at any beta. In the amplifier rsense is 30 ohm, about
* a quarter of that: the level shifter centres the split at the oP1dB current
* (row vce_imbalance), and each ohm of rsense lifts vb_high under overdrive
* (row bias_drift at slow_hot: 23 mV at 40 ohm, 16 mV at 30 ohm with rzero
* at 1k, 14 mV at 30 ohm with rzero at 10k).
xq1 g ae t1 gnd npn13G2 nx=1
xq2 l2 be t2 gnd npn13G2 nx=1
xre1 t1 tail1 gnd rppd w=1e-6 l={(rdegen-70)/260*1e-6} b=0
xre2 t2 tail1 gnd rppd w=1e-6 l={(rdegen-70)/260*1e-6} b=0
xqt1 tail1 vbm gnd gnd npn13G2 nx=1
xq3 g he t3 gnd npn13G2 nx=1 m=3
xq4 l2 be t4 gnd npn13G2 nx=1 m=3
xre3 t3 tail2 gnd rppd w=1e-6 l={(rdegen-70)/260*1e-6} b=0 m=3
xre4 t4 tail2 gnd rppd w=1e-6 l={(rdegen-70)/260*1e-6} b=0 m=3
xqt2 tail2 vbm gnd gnd npn13G2 nx=3

xml2 l2 l2 vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m={units_load} as=2.04p ad=2.04p ps=12.7u pd=12.7u
xml1 g l2 vcc vcc sg13_hv_pmos w=6u l=0.5u ng=1 m={units_load} as=2.04p ad=2.04p ps=12.7u pd=12.7u

* pass device and load sense
* rsense here and rdamp_high below are 8 um wide, so that their bodies stay
* over the kit's 0.5 um least length (rule Rppd.e).
xmpass h g vcc vcc sg13_hv_pmos w=22u l=0.5u ng=2 m={units_pass} as=7.48p ad=4.18p ps=23.4u pd=0.76u
xrsense h vb_high gnd rppd w=8e-6 l={(rsense-8.75)/32.5*1e-6} b=0
xrbleed h gnd gnd rppd w=0.5e-6 l={(rbleed-140)/514*1e-6} b=0

* compensation and decap
* Both sit on h, so that rsense carries the base current alone. The damped
* 10 pF holds h within a 0.5 ns level of the power sweep. A decap on
* vb_high would put its charging current into the sense and make the loop
* unstable. rzero of 10k puts the Miller zero near 16 MHz, under the loop's
* crossover: with 1k, vb_high rang for 40 ns after a 10 uA load step (bench
* bias_step).
xcm g cz cap_cmim w={sqrt(cmiller/1.5e-3)} l={sqrt(cmiller/1.5e-3)}
xrz cz h gnd rppd w=1e-6 l={(rzero-70)/260*1e-6} b=0
xch h dh cap_cmim w={sqrt(cdec_high/1.5e-3)} l={sqrt(cdec_high/1.5e-3)}
xrdh dh gnd gnd rppd w=8e-6 l={(rdamp_high-8.75)/32.5*1e-6} b=0

* supply decap
* The bias draws the stages' base currents, which step with every level of
* the drive. Without a decap its supply node rang near 10 GHz with the 0.5 nH
* supply feed for the whole of a 0.5 ns level at fast_cold. 10 pF behind
* 3 ohm damps that resonance. With 5 ohm, as in every interstage, and D1 to
* D3 fed through 1 to 4 ohm, the supply current still moved 1.00%
* within a level of the power sweep at fast_cold (at most 0.91% with 3 ohm
* and 1.09% with 7 while D0 was fed through 20 ohm, 0.97% with 3 ohm as
* built).
xcvcc vcc dvcc cap_cmim w={sqrt(cdec_vcc/1.5e-3)} l={sqrt(cdec_vcc/1.5e-3)}
xrvcc dvcc gnd gnd rsil w=10e-6 l={(rdamp_vcc-0.9)/7*10e-6} b=0

* wire loads
cw00 iref gnd {cwire}
cw01 vbm gnd {cwire}
cw02 pg gnd {cwire}
cw03 ew gnd {cwire}
cw04 x0 gnd {cwire}
cw05 x1 gnd {cwire}
cw06 x2 gnd {cwire}
cw07 x3 gnd {cwire}
cw08 x4 gnd {cwire}
cw09 vb_drv0 gnd {cwire}
cw10 vb_drv1 gnd {cwire}
cw11 vb_drv2 gnd {cwire}
cw12 vb_drv3 gnd {cwire}
cw13 vb_low gnd {cwire}
cw14 vb_high gnd {cwire}
cw15 ref gnd {cwire}
cw16 g gnd {cwire}
.ends bias
