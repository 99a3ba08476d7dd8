* residue: stage 1 and 2 with clockgen, bias and ladder, 12-level staircase
.param period=50n
.csparam period={period}

* supplies and references
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* Each level is held from 5 ns after one CLK fall to 5 ns after the next, so that S1 tracks it
* through a whole phi1 and its comparators decide before it moves. The first one also stands
* through six clocks of lead-in, in which the CMFB settles from its preset.
* Levels: -500 -375 -250 -135 -115 -40 40 115 135 250 375 500 mV.
Vinp inp_src 0 pwl(0n 0.3500 305n 0.3500 306n 0.4125 355n 0.4125 356n 0.4750 405n 0.4750 406n 0.5325 455n 0.5325
+ 456n 0.5425 505n 0.5425 506n 0.5800 555n 0.5800 556n 0.6200 605n 0.6200 606n 0.6575 655n 0.6575
+ 656n 0.6675 705n 0.6675 706n 0.7250 755n 0.7250 756n 0.7875 805n 0.7875 806n 0.8500)
Vinn inn_src 0 pwl(0n 0.8500 305n 0.8500 306n 0.7875 355n 0.7875 356n 0.7250 405n 0.7250 406n 0.6675 455n 0.6675
+ 456n 0.6575 505n 0.6575 506n 0.6200 555n 0.6200 556n 0.5800 605n 0.5800 606n 0.5425 655n 0.5425
+ 656n 0.5325 705n 0.5325 706n 0.4750 755n 0.4750 756n 0.4125 805n 0.4125 806n 0.3500)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd 0 0

* clocks, bias, references as in cocado_core
Xclk clk pd p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db so se fs clkd vdda 0 clockgen
Xbias ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* estimated top-level routing, Metal2 at 0.1 fF/um (area and fringe to substrate plus one
* neighbour at minimum spacing, from the kit's Magic extraction rules)
* phase and strobe trunks along the six stages (600 um)
Crp1 p1 0 60f
Crp1b p1b 0 60f
Crp1e p1e 0 60f
Crp1eb p1eb 0 60f
Crp1d p1d 0 60f
Crp1db p1db 0 60f
Crp2 p2 0 60f
Crp2b p2b 0 60f
Crp2e p2e 0 60f
Crp2eb p2eb 0 60f
Crp2d p2d 0 60f
Crp2db p2db 0 60f
Crso so 0 60f
Crse se 0 60f
Crfs fs 0 60f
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

* S1, S2 as its load, and one flip-around stage input as the load of S2
Xs1 inp inn o1p o1n o1p o1n cm1 cm1 gn1p gn1n gn1p gn1n gp1p gp1n gp1p gp1n
+ refp refn refp refn vcm vcmi t20 t12 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n o2p o2n cm2 cm2 gn2p gn2n gn2p gn2n gp2p gp2n gp2p gp2n
+ refp refn vcm vcm vcm vcmi t18 t14 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh2 dl2 vdda 0 mdac_ug
Xdummy o2p o2n vcmi p1 p1b p1e p1eb vdda 0 fa_dummy

* presets
* The run starts from these levels (uic) instead of an operating point, which converged only by
* ngspice's transient fallback and could leave latches metastable. Every other node starts at
* zero. The ladder and clocks come up within the first clock, and the outputs' common mode is
* within 5 mV of its settled level by the end of the lead-in at every corner.

* Preset: every bias line, OTA, booster and CMFB node at its nominal level, from ota_ac
* operating points at ss, tt and ff, linear in the supply between them
.param level_vbn={0.321-0.538*(vdd-1.2)}
.param level_vbpc={0.444+1.542*(vdd-1.2)}
.param level_vbp={0.659+1.462*(vdd-1.2)}
.param level_vcmi={0.559-0.592*(vdd-1.2)}
.param level_vsetn={0.305-0.113*(vdd-1.2)}
.param level_vbbp={0.613+1.425*(vdd-1.2)}
.param level_vbbns={0.371-0.471*(vdd-1.2)}
.param level_vbbnc={0.565-0.646*(vdd-1.2)}
.param level_vsetp={0.996+1.104*(vdd-1.2)}
.param level_vbbn={0.455-0.329*(vdd-1.2)}
.param level_vbbps={0.662+1.475*(vdd-1.2)}
.param level_vbbpc={0.494+1.587*(vdd-1.2)}
.param level_tail={0.127-0.038*(vdd-1.2)}
.param level_ns={0.286-0.087*(vdd-1.2)}
.param level_ng={0.689-0.621*(vdd-1.2)}
.param level_ps={1.010+1.113*(vdd-1.2)}
.param level_pg={0.446+1.608*(vdd-1.2)}
.param level_cmi={0.659+1.442*(vdd-1.2)}
.param level_bntail={0.833-0.371*(vdd-1.2)}
.param level_bnf={0.185-0.058*(vdd-1.2)}
.param level_bptail={0.617+1.550*(vdd-1.2)}
.param level_bpf={1.021+1.075*(vdd-1.2)}
.ic v(vbn)={level_vbn} v(vbpc)={level_vbpc} v(vbp)={level_vbp} v(vcmi)={level_vcmi}
+ v(vsetn)={level_vsetn} v(vbbp)={level_vbbp} v(vbbns)={level_vbbns} v(vbbnc)={level_vbbnc}
+ v(vsetp)={level_vsetp} v(vbbn)={level_vbbn} v(vbbps)={level_vbbps} v(vbbpc)={level_vbbpc}
.ic v(xs1.sump)={level_vcmi} v(xs1.sumn)={level_vcmi} v(o1p)=0.6 v(o1n)=0.6 v(cm1)={level_cmi}
+ v(xs1.xf_tp)={level_vbp} v(xs1.xf_tn)={level_vbp} v(xs1.xf_bp)=0.6 v(xs1.xf_bn)=0.6
+ v(xs1.xa_tail)={level_tail} v(xs1.nsp)={level_ns} v(xs1.nsn)={level_ns} v(gn1p)={level_ng}
+ v(gn1n)={level_ng} v(xs1.psp)={level_ps} v(xs1.psn)={level_ps} v(xs1.xbn_tail)={level_bntail}
+ v(xs1.xbn_fp)={level_bnf} v(xs1.xbn_fn)={level_bnf} v(gp1p)={level_pg} v(gp1n)={level_pg}
+ v(xs1.xbp_tail)={level_bptail} v(xs1.xbp_fp)={level_bpf} v(xs1.xbp_fn)={level_bpf}
.ic v(xs2.sump)={level_vcmi} v(xs2.sumn)={level_vcmi} v(o2p)=0.6 v(o2n)=0.6 v(cm2)={level_cmi}
+ v(xs2.xf_tp)={level_vbp} v(xs2.xf_tn)={level_vbp} v(xs2.xf_bp)=0.6 v(xs2.xf_bn)=0.6
+ v(xs2.xa_tail)={level_tail} v(xs2.nsp)={level_ns} v(xs2.nsn)={level_ns} v(gn2p)={level_ng}
+ v(gn2n)={level_ng} v(xs2.psp)={level_ps} v(xs2.psn)={level_ps} v(xs2.xbn_tail)={level_bntail}
+ v(xs2.xbn_fp)={level_bnf} v(xs2.xbn_fn)={level_bnf} v(gp2p)={level_pg} v(gp2n)={level_pg}
+ v(xs2.xbp_tail)={level_bptail} v(xs2.xbp_fp)={level_bpf} v(xs2.xbp_fn)={level_bpf}
.ic v(xdummy.tp)={level_vcmi} v(xdummy.tn)={level_vcmi}

* comparators in reset with D = -1 held, which the first level gives
.ic v(dh1)=0 v(xs1.dhb)={vdd} v(dl1)=0 v(xs1.dlb)={vdd}
+ v(dh2)=0 v(xs2.dhb)={vdd} v(dl2)=0 v(xs2.dlb)={vdd}
.ic v(xs1.xch_outx)={vdd} v(xs1.xch_outy)={vdd} v(xs1.xch_x)={vdd} v(xs1.xch_y)={vdd}
+ v(xs1.xcl_outx)={vdd} v(xs1.xcl_outy)={vdd} v(xs1.xcl_x)={vdd} v(xs1.xcl_y)={vdd}
+ v(xs2.xch_outx)={vdd} v(xs2.xch_outy)={vdd} v(xs2.xch_x)={vdd} v(xs2.xch_y)={vdd}
+ v(xs2.xcl_outx)={vdd} v(xs2.xcl_outy)={vdd} v(xs2.xcl_x)={vdd} v(xs2.xcl_y)={vdd}

.control
save v(p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(o1p) v(o1n) v(dh1) v(dl1)
+ v(xs1.sump) v(xs1.sumn)
let tstop = 18*period
* KLU took 9 % less CPU than the default solver at tt, 27 C, with the same levels to 1 uV.
* The trapezoidal rule takes a quarter fewer iterations than gear and lands nearer a
* reltol = 1e-5 run (0.1371 against 0.1379 %, gear 0.1361 %, tt, 27 C).
option klu method=trap
tran 0.5n $&tstop uic

* raw time points, so that the script reads the residue just before the switches kick it
let sump = v(xs1.sump)
let sumn = v(xs1.sumn)
set wr_singlescale
set wr_vecnames
wrdata residue_pins.txt v(p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(o1p) v(o1n) v(dh1) v(dl1)
+ sump sumn
.endc
.end
