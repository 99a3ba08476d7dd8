* model noise_ug: output noise estimate of stage 1 frozen in amplification, stage 2 sampling as its load
.include @HEADER@
.include @NETLIST@

* supplies, references and bias
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0
Vinp inp_src 0 0.6 ac 1
Vinn inn_src 0 0.6
Rinp inp_src inp 100
Rinn inn_src inn 100

Xbias ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* phase 2: S1 amplifies, S2 samples, both strobes low
Vp1 p1 0 0
Vp1b p1b 0 {vdd}
Vp1e p1e 0 0
Vp1eb p1eb 0 {vdd}
Vp1d p1d 0 0
Vp1db p1db 0 {vdd}
Vp2 p2 0 {vdd}
Vp2b p2b 0 0
Vp2e p2e 0 {vdd}
Vp2eb p2eb 0 0
Vp2d p2d 0 {vdd}
Vp2db p2db 0 0
Vso so 0 0
Vse se 0 0

Xs1 inp inn o1p o1n o1p o1n cm1 cm1 gn1p gn1n gn1p gn1n gp1p gp1n gp1p gp1n
+ refp refn refp refn vcm vcmi t20 t12 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n o2p o2n cm2 cm2 gn2p gn2n gn2p gn2n gp2p gp2n gp2p gp2n
+ refp refn vcm vcm vcm vcmi t18 t14 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh2 dl2 vdda 0 mdac_ug

* holds that only set the operating point, open from a few kHz up
* Each CMFB control node is held through 500 Mohm from a servo that puts the output common mode
* at VCM, the summing nodes and the DAC plates keep their charge on 100 Mohm, and 10 Gohm from FB
* to the summing node closes S1's loop at DC, as in the pm bench.
Rh1 cm1 h1 500meg
Bh1 0 h1 i = 10u * ((v(o1p) + v(o1n)) / 2 - v(vcm))
Ch1 h1 0 1
Rh2 cm2 h2 500meg
Bh2 0 h2 i = 10u * ((v(o2p) + v(o2n)) / 2 - v(vcm))
Ch2 h2 0 1
Rsum1p xs1.sump vcmi 100meg
Rsum1n xs1.sumn vcmi 100meg
Rsum2p xs2.sump vcmi 100meg
Rsum2n xs2.sumn vcmi 100meg
Rdac1ap xs1.b1ap vcm 100meg
Rdac1an xs1.b1an vcm 100meg
Rdac1bp xs1.b1bp vcm 100meg
Rdac1bn xs1.b1bn vcm 100meg
Rfb1p o1p xs1.sump 10g
Rfb1n o1n xs1.sumn 10g
Rfb2p o2p xs2.sump 10g
Rfb2n o2n xs2.sumn 10g

* decisions at D = 0, set by chokes that are open at every noise frequency
Ldh1 dh1 0 1g
Ldl1 dl1 vdda 1g
Ldh2 dh2 0 1g
Ldl2 dl2 vdda 1g
* starting levels for the operating point, as in the pm bench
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
.nodeset v(vbn)={level_vbn} v(vbpc)={level_vbpc} v(vbp)={level_vbp} v(vcmi)={level_vcmi}
.nodeset v(vsetn)={level_vsetn} v(vbbp)={level_vbbp} v(vbbns)={level_vbbns} v(vbbnc)={level_vbbnc}
.nodeset v(vsetp)={level_vsetp} v(vbbn)={level_vbbn} v(vbbps)={level_vbbps} v(vbbpc)={level_vbbpc}
.nodeset v(ibias)={level_vbbn} v(xbias.xa)=0.14 v(xbias.xb)=0.13 v(xbias.yc)=0.18 v(xbias.dn)=0.17
.nodeset v(xbias.yd)={vdd-0.19} v(xbias.y9)={vdd-0.2} v(xbias.p8)={vdd-0.2} v(xbias.dd)={vdd-0.19}
.nodeset v(refp)=0.85 v(refn)=0.35 v(inp)=0.6 v(inn)=0.6 v(vcm)=0.6 v(t12)=0.538 v(t14)=0.569
.nodeset v(t15)=0.585 v(t16)=0.6 v(t17)=0.616 v(t18)=0.632 v(t20)=0.663
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(cm1)={level_cmi} v(h1)={2*level_cmi-0.6}
.nodeset v(xs1.sump)={level_vcmi} v(xs1.sumn)={level_vcmi} v(xs1.xa_tail)={level_tail}
.nodeset v(xs1.nsp)={level_ns} v(xs1.nsn)={level_ns} v(xs1.psp)={level_ps} v(xs1.psn)={level_ps}
.nodeset v(gn1p)={level_ng} v(gn1n)={level_ng} v(gp1p)={level_pg} v(gp1n)={level_pg}
.nodeset v(xs1.xbn_tail)={level_bntail} v(xs1.xbn_fp)={level_bnf} v(xs1.xbn_fn)={level_bnf}
.nodeset v(xs1.xbp_tail)={level_bptail} v(xs1.xbp_fp)={level_bpf} v(xs1.xbp_fn)={level_bpf}
.nodeset v(dh1)=0 v(dl1)={vdd} v(xs1.dhb)={vdd} v(xs1.dlb)=0
.nodeset v(xs1.b1ap)=0.6 v(xs1.b1an)=0.6 v(xs1.b1bp)=0.6 v(xs1.b1bn)=0.6
.nodeset v(xs1.b2p)=0.6 v(xs1.b2n)=0.6 v(xs1.b3p)=0.6 v(xs1.b3n)=0.6
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(cm2)={level_cmi} v(h2)={2*level_cmi-0.6}
.nodeset v(xs2.sump)={level_vcmi} v(xs2.sumn)={level_vcmi} v(xs2.xa_tail)={level_tail}
.nodeset v(xs2.nsp)={level_ns} v(xs2.nsn)={level_ns} v(xs2.psp)={level_ps} v(xs2.psn)={level_ps}
.nodeset v(gn2p)={level_ng} v(gn2n)={level_ng} v(gp2p)={level_pg} v(gp2n)={level_pg}
.nodeset v(xs2.xbn_tail)={level_bntail} v(xs2.xbn_fp)={level_bnf} v(xs2.xbn_fn)={level_bnf}
.nodeset v(xs2.xbp_tail)={level_bptail} v(xs2.xbp_fp)={level_bpf} v(xs2.xbp_fn)={level_bpf}
.nodeset v(dh2)=0 v(dl2)={vdd} v(xs2.dhb)={vdd} v(xs2.dlb)=0
.nodeset v(xs2.b1ap)=0.6 v(xs2.b1an)=0.6 v(xs2.b1bp)=0.6 v(xs2.b1bn)=0.6
.nodeset v(xs2.b2p)=0.6 v(xs2.b2n)=0.6 v(xs2.b3p)=0.6 v(xs2.b3n)=0.6

.control
* The operating point must be the working one: output common mode at VCM and the booster
* outputs off both rails, as the pm bench checks.
op
let common_mode_error_mv = ((v(o1p) + v(o1n)) / 2 - v(vcm)) * 1e3
let booster_rail_mv = min(min(v(gn1p), v(gn1n)), v(vdda) - max(v(gn1p), v(gn1n))) * 1e3
echo "common_mode_error_mv = $&common_mode_error_mv"
echo "booster_rail_mv = $&booster_rail_mv"
destroy all

* differential output noise from 100 kHz, below which only the holds add any
noise v(o1p, o1n) vinp dec 10 100k 10g
setplot noise2
echo "onoise_total_v = $&onoise_total"
.endc
.end
