* cmfb_start: bias and CMFB start-up of stages 1 and 2 from discharged capacitors
.param period=50n edge=150p

Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0
Vinp inp_src 0 0.6
Vinn inn_src 0 0.6
Rinp inp_src inp 100
Rinn inn_src inn 100

Xbias ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* estimated top-level routing, Metal2 at 0.1 fF/um (area and fringe to substrate plus one
* neighbour at minimum spacing, from the kit's Magic extraction rules)
* bias lines to all six stages (600 um), VBPC to stages 3 to 6 (400 um), the
* booster_p lines and VSETP to stages 1 and 2 (250 um)
Crvbn vbn 0 60f
Crvcmi vcmi 0 60f
Crvbp vbp 0 60f
Crvsetn vsetn 0 60f
Crvbbp vbbp 0 60f
Crvbbns vbbns 0 60f
Crvbbnc vbbnc 0 60f
Crvbpc vbpc 0 40f
Crvsetp vsetp 0 25f
Crvbbn vbbn 0 25f
Crvbbps vbbps 0 25f
Crvbbpc vbbpc 0 25f
* taps along the pipeline: T15 and T17 to stages 3 to 6, T14 and T18 to stage 2 and the
* flash, VCM to every stage (600 um), T12 and T20 to stage 1, T16 to the flash (100 um)
Crt15 t15 0 60f
Crt17 t17 0 60f
Crt14 t14 0 60f
Crt18 t18 0 60f
Crvcm vcm 0 60f
Crt12 t12 0 10f
Crt20 t20 0 10f
Crt16 t16 0 10f

* phases, clocked for the settling run and held as DC levels for the AC runs
* phi1 while CLK is high (0 to 25 ns), phi2 while it is low, 1 ns non-overlap, early phases 0.5 ns
* early, DAC phases 2.5 ns late, each strobe at the fall of its sampling phase. The phi1 sources
* start high, so that the first operating point has every switch of one phase closed.
Vp1 p1 0 dc {vdd} pulse({vdd} 0 24.5n {edge} {edge} {26n-edge} {period})
Vp1b p1b 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {26n-edge} {period})
Vp1e p1e 0 dc {vdd} pulse({vdd} 0 24n {edge} {edge} {26.5n-edge} {period})
Vp1eb p1eb 0 dc 0 pulse(0 {vdd} 24n {edge} {edge} {26.5n-edge} {period})
Vp1d p1d 0 dc {vdd} pulse({vdd} 0 24.5n {edge} {edge} {28.5n-edge} {period})
Vp1db p1db 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {28.5n-edge} {period})
Vp2 p2 0 dc 0 pulse(0 {vdd} 25.5n {edge} {edge} {24n-edge} {period})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 25.5n {edge} {edge} {24n-edge} {period})
Vp2e p2e 0 dc 0 pulse(0 {vdd} 25.5n {edge} {edge} {23.5n-edge} {period})
Vp2eb p2eb 0 dc {vdd} pulse({vdd} 0 25.5n {edge} {edge} {23.5n-edge} {period})
Vp2d p2d 0 dc 0 pulse(0 {vdd} 28n {edge} {edge} {21.5n-edge} {period})
Vp2db p2db 0 dc {vdd} pulse({vdd} 0 28n {edge} {edge} {21.5n-edge} {period})
Vso so 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {25n-edge} {period})
Vse se 0 dc 0 pulse(0 {vdd} 49.5n {edge} {edge} {25n-edge} {period})

Xs1 inp inn o1p o1n o1p o1n cm1 cm1 gn1p gn1n gn1p gn1n gp1p gp1n gp1p gp1n
+ refp refn refp refn vcm vcmi t20 t12 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n o2p o2n cm2 cm2 gn2p gn2n gn2p gn2n gp2p gp2n gp2p gp2n
+ refp refn vcm vcm vcm vcmi t18 t14 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh2 dl2 vdda 0 mdac_ug

* Bias and booster nodes start in their power-down state, and every CMFB capacitor starts
* discharged with both plates at 0 V, which turns the OTA loads fully on.
.ic v(vbn)=0 v(vbp)={vdd} v(vbpc)={vdd} v(vcmi)=0 v(vsetn)=0 v(vsetp)=0 v(vbbp)={vdd} v(vbbn)=0
.ic v(gn1p)=0 v(gn1n)=0 v(gp1p)={vdd} v(gp1n)={vdd} v(gn2p)=0 v(gn2n)=0 v(gp2p)={vdd} v(gp2n)={vdd}
.ic v(cm1)=0 v(o1p)=0 v(o1n)=0 v(xs1.xf_tp)=0 v(xs1.xf_bp)=0 v(xs1.xf_tn)=0 v(xs1.xf_bn)=0
.ic v(cm2)=0 v(o2p)=0 v(o2n)=0 v(xs2.xf_tp)=0 v(xs2.xf_bp)=0 v(xs2.xf_tn)=0 v(xs2.xf_bn)=0
.ic v(xs1.sump)=0.6 v(xs1.sumn)=0.6 v(xs2.sump)=0.6 v(xs2.sumn)=0.6
.ic v(dh1)=0 v(xs1.dhb)={vdd} v(dl1)={vdd} v(xs1.dlb)=0
.ic v(dh2)=0 v(xs2.dhb)={vdd} v(dl2)={vdd} v(xs2.dlb)=0

.control
save v(vbn) v(vbp) v(o1p) v(o1n) v(o2p) v(o2n) v(vcm) i(vvdda)
tran 0.5n 1000n
let cm1 = (v(o1p) + v(o1n)) / 2 - v(vcm)
let cm2 = (v(o2p) + v(o2n)) / 2 - v(vcm)

* bias up: VBN within 1 % of its final value
meas tran vbn_final_v find v(vbn) at=999n
let vbn_low = 0.99 * vbn_final_v
meas tran bias_ready_s when v(vbn)=vbn_low cross=1
let bias_ready_ns = bias_ready_s * 1e9

* common-mode error at the end of amplification, clocks 5, 10, 15 and 20
meas tran cm_error_s1_clk5_v find cm1 at=249n
meas tran cm_error_s1_clk10_v find cm1 at=499n
meas tran cm_error_s1_clk15_v find cm1 at=749n
meas tran cm_error_s1_clk20_v find cm1 at=999n
meas tran cm_error_s2_clk15_v find cm2 at=724n
meas tran cm_error_s2_clk20_v find cm2 at=974n
meas tran cm_lowest_s1_v min cm1 from=1n to=1000n
meas tran cm_highest_s1_v max cm1 from=1n to=1000n
let cm_error_s1_clk5_mv = cm_error_s1_clk5_v * 1000
let cm_error_s1_clk10_mv = cm_error_s1_clk10_v * 1000
let cm_error_s1_clk15_mv = cm_error_s1_clk15_v * 1000
let cm_error_s1_clk20_mv = cm_error_s1_clk20_v * 1000
let cm_error_s2_clk15_mv = cm_error_s2_clk15_v * 1000
let cm_error_s2_clk20_mv = cm_error_s2_clk20_v * 1000
print bias_ready_ns cm_error_s1_clk5_mv cm_error_s1_clk10_mv cm_error_s1_clk15_mv cm_error_s1_clk20_mv
print cm_error_s2_clk15_mv cm_error_s2_clk20_mv

* supply current once settled, whole bench: bias, ladder, two stages
meas tran supply_a avg i(vvdda) from=900n to=1000n
let supply_ua = -supply_a * 1e6
print supply_ua
.endc
.end
