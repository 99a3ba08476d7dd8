* model noise_fa: output noise estimate of a flip-around stage frozen in amplification, fa_dummy as its load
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

* phase 2: S3 amplifies and the stage-input dummy that stands for S4 samples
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

Xs3 inp inn o3p o3n o3p o3n cm3 cm3 gn3p gn3n gn3p gn3n
+ refp refn vcm vcmi t17 t15 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vbpc vsetn vbbp vbbns vbbnc pd dh3 dl3 vdda 0 mdac_fa
Xdummy o3p o3n vcmi p2 p2b p2e p2eb vdda 0 fa_dummy

* holds that only set the operating point, open from a few kHz up, as in the noise_ug deck
Rh3 cm3 h3 500meg
Bh3 0 h3 i = 10u * ((v(o3p) + v(o3n)) / 2 - v(vcm))
Ch3 h3 0 1
Rsum3p xs3.sump vcmi 100meg
Rsum3n xs3.sumn vcmi 100meg
Rdac3qp xs3.bqp vcm 100meg
Rdac3qn xs3.bqn vcm 100meg
Rdac3zp xs3.bzp vcm 100meg
Rdac3zn xs3.bzn vcm 100meg
Rfb3p o3p xs3.sump 10g
Rfb3n o3n xs3.sumn 10g

* decisions at D = 0, set by chokes that are open at every noise frequency
Ldh3 dh3 0 1g
Ldl3 dl3 vdda 1g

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
.nodeset v(o3p)=0.6 v(o3n)=0.6 v(cm3)={level_cmi} v(h3)={2*level_cmi-0.6}
.nodeset v(xs3.sump)={level_vcmi} v(xs3.sumn)={level_vcmi} v(xs3.xa.tail)={level_tail}
.nodeset v(xs3.nsp)={level_ns} v(xs3.nsn)={level_ns} v(xs3.psp)={level_ps} v(xs3.psn)={level_ps}
.nodeset v(gn3p)={level_ng} v(gn3n)={level_ng}
.nodeset v(xs3.xbn.tail)={level_bntail} v(xs3.xbn.fp)={level_bnf} v(xs3.xbn.fn)={level_bnf}
.nodeset v(dh3)=0 v(dl3)={vdd} v(xs3.dhb)={vdd} v(xs3.dlb)=0
.nodeset v(xs3.bqp)=0.6 v(xs3.bqn)=0.6 v(xs3.bzp)=0.6 v(xs3.bzn)=0.6 v(xs3.bfp)=0.6 v(xs3.bfn)=0.6
.nodeset v(xdummy.tp)={level_vcmi} v(xdummy.tn)={level_vcmi} v(xdummy.bp)=0.6 v(xdummy.bn)=0.6

.control
* The operating point must be the working one: output common mode at VCM and the booster
* outputs off both rails, as the pm bench checks.
op
let common_mode_error_mv = ((v(o3p) + v(o3n)) / 2 - v(vcm)) * 1e3
let booster_rail_mv = min(min(v(gn3p), v(gn3n)), v(vdda) - max(v(gn3p), v(gn3n))) * 1e3
echo "common_mode_error_mv = $&common_mode_error_mv"
echo "booster_rail_mv = $&booster_rail_mv"
destroy all

* differential output noise from 100 kHz, below which only the holds add any
noise v(o3p, o3n) vinp dec 10 100k 10g
setplot noise2
echo "onoise_total_v = $&onoise_total"
.endc
.end
