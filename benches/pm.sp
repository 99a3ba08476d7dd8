* pm: loop gain of every OTA loop in the pipeline, Middlebrook double injection
.csparam supply={vdd}

* supplies, references and bias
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

* phases, DC levels set by the control script for each amplification state
* Both strobes stay low. A stage's own comparators sit on its input, outside its loops, and the
* comparators that load a stage are in reset while it amplifies.
Vp1 p1 0 dc 0
Vp1b p1b 0 dc 0
Vp1e p1e 0 dc 0
Vp1eb p1eb 0 dc 0
Vp1d p1d 0 dc 0
Vp1db p1db 0 dc 0
Vp2 p2 0 dc 0
Vp2b p2b 0 dc 0
Vp2e p2e 0 dc 0
Vp2eb p2eb 0 dc 0
Vp2d p2d 0 dc 0
Vp2db p2db 0 dc 0
Vso so 0 dc 0
Vse se 0 dc 0

* stages, with OUT/FB, CMO/CMI and the booster outputs and cascode gates on separate nets
Xs1 inp inn o1p o1n f1p f1n cmo1 cmi1 gn1p gn1n bni1p bni1n gp1p gp1n bpi1p bpi1n
+ refp refn refp refn vcm vcmi t20 t12 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n f2p f2n cmo2 cmi2 gn2p gn2n bni2p bni2n gp2p gp2n bpi2p bpi2n
+ refp refn vcm vcm vcm vcmi t18 t14 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc pd dh2 dl2 vdda 0 mdac_ug
Xs3 o2p o2n o3p o3n f3p f3n cmo3 cmi3 gn3p gn3n bni3p bni3n
+ refp refn vcm vcmi t17 t15 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vbpc vsetn vbbp vbbns vbbnc pd dh3 dl3 vdda 0 mdac_fa
Xs4 o3p o3n o4p o4n f4p f4n cmo4 cmi4 gn4p gn4n bni4p bni4n
+ refp refn vcm vcmi t17 t15 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vbpc vsetn vbbp vbbns vbbnc pd dh4 dl4 vdda 0 mdac_fa
Xs5 o4p o4n o5p o5n f5p f5n cmo5 cmi5 gn5p gn5n bni5p bni5n
+ refp refn vcm vcmi t17 t15 p1 p1b p1e p1eb p2 p2b p2d p2db so
+ vbn vbp vbpc vsetn vbbp vbbns vbbnc pd dh5 dl5 vdda 0 mdac_fa
Xs6 o5p o5n o6p o6n f6p f6n cmo6 cmi6 gn6p gn6n bni6p bni6n
+ refp refn vcm vcmi t17 t15 p2 p2b p2e p2eb p1 p1b p1d p1db se
+ vbn vbp vbpc vsetn vbbp vbbns vbbnc pd dh6 dl6 vdda 0 mdac_fa

* S6 load, as in cocado_core
Xf0 o6p o6n t14 t18 so f0 f0b vdda 0 comparator
Xf1 o6p o6n t16 t16 so f1 f1b vdda 0 comparator
Xf2 o6p o6n t18 t14 so f2 f2b vdda 0 comparator
Xdummy o6p o6n vcmi p1 p1b p1e p1eb vdda 0 fa_dummy

* dummy plates, which float while it does not sample
Rdummytp xdummy.tp vcmi 100meg
Rdummytn xdummy.tn vcmi 100meg
Rdummybp xdummy.bp vcm 100meg
Rdummybn xdummy.bn vcm 100meg

* loop breaks
* Each break point has a series source Vb_NET from its amplifier-side net NET to the return side
* and a shunt source Ij_NET into NET. A new kind of loop needs both at each of its points and an
* entry in the kind list of the control script.
Vb_o1p f1p o1p dc 0 ac 0
Vb_o1n f1n o1n dc 0 ac 0
Ij_o1p 0 o1p dc 0 ac 0
Ij_o1n 0 o1n dc 0 ac 0
Vb_cmo1 cmi1 cmo1 dc 0 ac 0
Ij_cmo1 0 cmo1 dc 0 ac 0
Vb_o2p f2p o2p dc 0 ac 0
Vb_o2n f2n o2n dc 0 ac 0
Ij_o2p 0 o2p dc 0 ac 0
Ij_o2n 0 o2n dc 0 ac 0
Vb_cmo2 cmi2 cmo2 dc 0 ac 0
Ij_cmo2 0 cmo2 dc 0 ac 0
Vb_o3p f3p o3p dc 0 ac 0
Vb_o3n f3n o3n dc 0 ac 0
Ij_o3p 0 o3p dc 0 ac 0
Ij_o3n 0 o3n dc 0 ac 0
Vb_cmo3 cmi3 cmo3 dc 0 ac 0
Ij_cmo3 0 cmo3 dc 0 ac 0
Vb_o4p f4p o4p dc 0 ac 0
Vb_o4n f4n o4n dc 0 ac 0
Ij_o4p 0 o4p dc 0 ac 0
Ij_o4n 0 o4n dc 0 ac 0
Vb_cmo4 cmi4 cmo4 dc 0 ac 0
Ij_cmo4 0 cmo4 dc 0 ac 0
Vb_o5p f5p o5p dc 0 ac 0
Vb_o5n f5n o5n dc 0 ac 0
Ij_o5p 0 o5p dc 0 ac 0
Ij_o5n 0 o5n dc 0 ac 0
Vb_cmo5 cmi5 cmo5 dc 0 ac 0
Ij_cmo5 0 cmo5 dc 0 ac 0
Vb_o6p f6p o6p dc 0 ac 0
Vb_o6n f6n o6n dc 0 ac 0
Ij_o6p 0 o6p dc 0 ac 0
Ij_o6n 0 o6n dc 0 ac 0
Vb_cmo6 cmi6 cmo6 dc 0 ac 0
Ij_cmo6 0 cmo6 dc 0 ac 0
* booster loops, broken between each booster output and the cascode gates it drives
Vb_gn1p bni1p gn1p dc 0 ac 0
Vb_gn1n bni1n gn1n dc 0 ac 0
Ij_gn1p 0 gn1p dc 0 ac 0
Ij_gn1n 0 gn1n dc 0 ac 0
Vb_gn2p bni2p gn2p dc 0 ac 0
Vb_gn2n bni2n gn2n dc 0 ac 0
Ij_gn2p 0 gn2p dc 0 ac 0
Ij_gn2n 0 gn2n dc 0 ac 0
Vb_gn3p bni3p gn3p dc 0 ac 0
Vb_gn3n bni3n gn3n dc 0 ac 0
Ij_gn3p 0 gn3p dc 0 ac 0
Ij_gn3n 0 gn3n dc 0 ac 0
Vb_gn4p bni4p gn4p dc 0 ac 0
Vb_gn4n bni4n gn4n dc 0 ac 0
Ij_gn4p 0 gn4p dc 0 ac 0
Ij_gn4n 0 gn4n dc 0 ac 0
Vb_gn5p bni5p gn5p dc 0 ac 0
Vb_gn5n bni5n gn5n dc 0 ac 0
Ij_gn5p 0 gn5p dc 0 ac 0
Ij_gn5n 0 gn5n dc 0 ac 0
Vb_gn6p bni6p gn6p dc 0 ac 0
Vb_gn6n bni6n gn6n dc 0 ac 0
Ij_gn6p 0 gn6p dc 0 ac 0
Ij_gn6n 0 gn6n dc 0 ac 0
Vb_gp1p bpi1p gp1p dc 0 ac 0
Vb_gp1n bpi1n gp1n dc 0 ac 0
Ij_gp1p 0 gp1p dc 0 ac 0
Ij_gp1n 0 gp1n dc 0 ac 0
Vb_gp2p bpi2p gp2p dc 0 ac 0
Vb_gp2n bpi2n gp2n dc 0 ac 0
Ij_gp2p 0 gp2p dc 0 ac 0
Ij_gp2n 0 gp2n dc 0 ac 0

* CMFB control holds
* The frozen CMFB leaves its control node without a DC path. Each is held through 500 Mohm from
* a servo node and sensed from both outputs through 1 Gohm, a DC copy of the sensing capacitors.
* The servo pushes 1 mA/V of the output common mode's error into its node, which has no other
* DC path, so at DC the common mode sits exactly at VCM and the node settles at the level that
* needs. 1 F holds the node still in the AC runs, so the servo and the holds are open from a few
* kHz up.
Rh1 cmo1 h1 500meg
Bh1 0 h1 i = 10u * ((v(o1p) + v(o1n)) / 2 - v(vcm))
Ch1 h1 0 1
Rsp1 cmo1 o1p 1g
Rsn1 cmo1 o1n 1g
Rh2 cmo2 h2 500meg
Bh2 0 h2 i = 10u * ((v(o2p) + v(o2n)) / 2 - v(vcm))
Ch2 h2 0 1
Rsp2 cmo2 o2p 1g
Rsn2 cmo2 o2n 1g
Rh3 cmo3 h3 500meg
Bh3 0 h3 i = 10u * ((v(o3p) + v(o3n)) / 2 - v(vcm))
Ch3 h3 0 1
Rsp3 cmo3 o3p 1g
Rsn3 cmo3 o3n 1g
Rh4 cmo4 h4 500meg
Bh4 0 h4 i = 10u * ((v(o4p) + v(o4n)) / 2 - v(vcm))
Ch4 h4 0 1
Rsp4 cmo4 o4p 1g
Rsn4 cmo4 o4n 1g
Rh5 cmo5 h5 500meg
Bh5 0 h5 i = 10u * ((v(o5p) + v(o5n)) / 2 - v(vcm))
Ch5 h5 0 1
Rsp5 cmo5 o5p 1g
Rsn5 cmo5 o5n 1g
Rh6 cmo6 h6 500meg
Bh6 0 h6 i = 10u * ((v(o6p) + v(o6n)) / 2 - v(vcm))
Ch6 h6 0 1
Rsp6 cmo6 o6p 1g
Rsn6 cmo6 o6n 1g

* summing nodes and zeroed DAC plates
* An amplifying stage's summing nodes, and the bottom plates that D = 0 shorts P to N, keep
* only their charge. 100 Mohm to the level each returns to sets their DC and is open from a few
* kHz up. The OTA's gate current moves the summing nodes by a few mV across it.
Rsum1p xs1.sump vcmi 100meg
Rsum1n xs1.sumn vcmi 100meg
Rsum2p xs2.sump vcmi 100meg
Rsum2n xs2.sumn vcmi 100meg
Rsum3p xs3.sump vcmi 100meg
Rsum3n xs3.sumn vcmi 100meg
Rsum4p xs4.sump vcmi 100meg
Rsum4n xs4.sumn vcmi 100meg
Rsum5p xs5.sump vcmi 100meg
Rsum5n xs5.sumn vcmi 100meg
Rsum6p xs6.sump vcmi 100meg
Rsum6n xs6.sumn vcmi 100meg
Rdac1ap xs1.b1ap vcm 100meg
Rdac1an xs1.b1an vcm 100meg
Rdac1bp xs1.b1bp vcm 100meg
Rdac1bn xs1.b1bn vcm 100meg
Rdac2ap xs2.b1ap vcm 100meg
Rdac2an xs2.b1an vcm 100meg
Rdac2bp xs2.b1bp vcm 100meg
Rdac2bn xs2.b1bn vcm 100meg
Rdac3qp xs3.bqp vcm 100meg
Rdac3qn xs3.bqn vcm 100meg
Rdac3zp xs3.bzp vcm 100meg
Rdac3zn xs3.bzn vcm 100meg
Rdac4qp xs4.bqp vcm 100meg
Rdac4qn xs4.bqn vcm 100meg
Rdac4zp xs4.bzp vcm 100meg
Rdac4zn xs4.bzn vcm 100meg
Rdac5qp xs5.bqp vcm 100meg
Rdac5qn xs5.bqn vcm 100meg
Rdac5zp xs5.bzp vcm 100meg
Rdac5zn xs5.bzn vcm 100meg
Rdac6qp xs6.bqp vcm 100meg
Rdac6qn xs6.bqn vcm 100meg
Rdac6zp xs6.bzp vcm 100meg
Rdac6zn xs6.bzn vcm 100meg

* DC copies of the feedback capacitors
* At DC an amplifying stage has no feedback, because its capacitors are open and its summing
* nodes hang on the 100 Mohm holds, so its differential output is left to the open-loop gain.
* Once the extracted stages broke the exact P/N symmetry, Newton moved the outputs of S4 and S6
* by about 1 mV at every iteration and never converged in phase 1 at ff, 0 and 27 C, and the gmin
* and source stepping that followed swamped the holds. 10 Gohm from each FB net to its summing
* node closes that loop at DC, with a gain of 100 against the summing-node hold, and is open
* above a few hundred Hz. It moves the summing nodes by under 1 mV.
Rfb1p f1p xs1.sump 10g
Rfb1n f1n xs1.sumn 10g
Rfb2p f2p xs2.sump 10g
Rfb2n f2n xs2.sumn 10g
Rfb3p f3p xs3.sump 10g
Rfb3n f3n xs3.sumn 10g
Rfb4p f4p xs4.sump 10g
Rfb4n f4n xs4.sumn 10g
Rfb5p f5p xs5.sump 10g
Rfb5n f5n xs5.sumn 10g
Rfb6p f6p xs6.sump 10g
Rfb6n f6n xs6.sumn 10g

* decisions
* Every stage holds D = 0 (DH low, DL high) and the flash all zeros. The SR latches have no
* preferred state in an operating point, so 1 GH chokes set them and are open in the AC runs.
Ldh1 dh1 0 1g
Ldl1 dl1 vdda 1g
Ldh2 dh2 0 1g
Ldl2 dl2 vdda 1g
Ldh3 dh3 0 1g
Ldl3 dl3 vdda 1g
Ldh4 dh4 0 1g
Ldl4 dl4 vdda 1g
Ldh5 dh5 0 1g
Ldl5 dl5 vdda 1g
Ldh6 dh6 0 1g
Ldl6 dl6 vdda 1g
Lf0 f0 0 1g
Lf1 f1 0 1g
Lf2 f2 0 1g

* starting levels for the operating points
* Every AC analysis solves its own operating point. From zero that took over 3000 gmin-stepping
* iterations (about 20 s at tt), and a booster can also settle with its output at a rail, where
* its cascode is off. These nodesets start every bias line, OTA and booster node at its nominal
* level, every decision at its rail and every floating capacitor plate at VCM, and Newton then
* converges directly in about 50 iterations. ngspice releases them before it accepts the
* solution, and the control script checks that solution.
* nominal levels from ota_ac operating points at ss, tt and ff, linear in the supply between them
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

* bias lines, the replica's inner nodes and the ladder taps
.nodeset v(vbn)={level_vbn} v(vbpc)={level_vbpc} v(vbp)={level_vbp} v(vcmi)={level_vcmi}
.nodeset v(vsetn)={level_vsetn} v(vbbp)={level_vbbp} v(vbbns)={level_vbbns} v(vbbnc)={level_vbbnc}
.nodeset v(vsetp)={level_vsetp} v(vbbn)={level_vbbn} v(vbbps)={level_vbbps} v(vbbpc)={level_vbbpc}
.nodeset v(ibias)={level_vbbn} v(xbias.xa)=0.14 v(xbias.xb)=0.13 v(xbias.yc)=0.18 v(xbias.dn)=0.17
.nodeset v(xbias.yd)={vdd-0.19} v(xbias.y9)={vdd-0.2} v(xbias.p8)={vdd-0.2} v(xbias.dd)={vdd-0.19}
.nodeset v(refp)=0.85 v(refn)=0.35 v(inp)=0.6 v(inn)=0.6 v(vcm)=0.6 v(t12)=0.538 v(t14)=0.569
.nodeset v(t15)=0.585 v(t16)=0.6 v(t17)=0.616 v(t18)=0.632 v(t20)=0.663
.nodeset v(f0)=0 v(f1)=0 v(f2)=0 v(f0b)={vdd} v(f1b)={vdd} v(f2b)={vdd}

* stage 1
.nodeset v(o1p)=0.6 v(o1n)=0.6 v(f1p)=0.6 v(f1n)=0.6 v(cmo1)={level_cmi} v(cmi1)={level_cmi}
.nodeset v(h1)={2*level_cmi-0.6} v(xs1.sump)={level_vcmi} v(xs1.sumn)={level_vcmi}
.nodeset v(xs1.xa_tail)={level_tail} v(xs1.nsp)={level_ns} v(xs1.nsn)={level_ns}
.nodeset v(xs1.psp)={level_ps} v(xs1.psn)={level_ps} v(gn1p)={level_ng} v(gn1n)={level_ng}
.nodeset v(bni1p)={level_ng} v(bni1n)={level_ng} v(xs1.xbn_tail)={level_bntail}
.nodeset v(xs1.xbn_fp)={level_bnf} v(xs1.xbn_fn)={level_bnf} v(gp1p)={level_pg} v(gp1n)={level_pg}
.nodeset v(bpi1p)={level_pg} v(bpi1n)={level_pg} v(xs1.xbp_tail)={level_bptail}
.nodeset v(xs1.xbp_fp)={level_bpf} v(xs1.xbp_fn)={level_bpf}
.nodeset v(dh1)=0 v(dl1)={vdd} v(xs1.dhb)={vdd} v(xs1.dlb)=0
.nodeset v(xs1.b1ap)=0.6 v(xs1.b1an)=0.6 v(xs1.b1bp)=0.6 v(xs1.b1bn)=0.6
.nodeset v(xs1.b2p)=0.6 v(xs1.b2n)=0.6 v(xs1.b3p)=0.6 v(xs1.b3n)=0.6

* stage 2
.nodeset v(o2p)=0.6 v(o2n)=0.6 v(f2p)=0.6 v(f2n)=0.6 v(cmo2)={level_cmi} v(cmi2)={level_cmi}
.nodeset v(h2)={2*level_cmi-0.6} v(xs2.sump)={level_vcmi} v(xs2.sumn)={level_vcmi}
.nodeset v(xs2.xa_tail)={level_tail} v(xs2.nsp)={level_ns} v(xs2.nsn)={level_ns}
.nodeset v(xs2.psp)={level_ps} v(xs2.psn)={level_ps} v(gn2p)={level_ng} v(gn2n)={level_ng}
.nodeset v(bni2p)={level_ng} v(bni2n)={level_ng} v(xs2.xbn_tail)={level_bntail}
.nodeset v(xs2.xbn_fp)={level_bnf} v(xs2.xbn_fn)={level_bnf} v(gp2p)={level_pg} v(gp2n)={level_pg}
.nodeset v(bpi2p)={level_pg} v(bpi2n)={level_pg} v(xs2.xbp_tail)={level_bptail}
.nodeset v(xs2.xbp_fp)={level_bpf} v(xs2.xbp_fn)={level_bpf}
.nodeset v(dh2)=0 v(dl2)={vdd} v(xs2.dhb)={vdd} v(xs2.dlb)=0
.nodeset v(xs2.b1ap)=0.6 v(xs2.b1an)=0.6 v(xs2.b1bp)=0.6 v(xs2.b1bn)=0.6
.nodeset v(xs2.b2p)=0.6 v(xs2.b2n)=0.6 v(xs2.b3p)=0.6 v(xs2.b3n)=0.6

* stage 3
.nodeset v(o3p)=0.6 v(o3n)=0.6 v(f3p)=0.6 v(f3n)=0.6 v(cmo3)={level_cmi} v(cmi3)={level_cmi}
.nodeset v(h3)={2*level_cmi-0.6} v(xs3.sump)={level_vcmi} v(xs3.sumn)={level_vcmi}
.nodeset v(xs3.xa.tail)={level_tail} v(xs3.nsp)={level_ns} v(xs3.nsn)={level_ns}
.nodeset v(xs3.psp)={level_ps} v(xs3.psn)={level_ps} v(gn3p)={level_ng} v(gn3n)={level_ng}
.nodeset v(bni3p)={level_ng} v(bni3n)={level_ng} v(xs3.xbn.tail)={level_bntail}
.nodeset v(xs3.xbn.fp)={level_bnf} v(xs3.xbn.fn)={level_bnf}
.nodeset v(dh3)=0 v(dl3)={vdd} v(xs3.dhb)={vdd} v(xs3.dlb)=0
.nodeset v(xs3.bqp)=0.6 v(xs3.bqn)=0.6 v(xs3.bzp)=0.6 v(xs3.bzn)=0.6 v(xs3.bfp)=0.6 v(xs3.bfn)=0.6

* stage 4
.nodeset v(o4p)=0.6 v(o4n)=0.6 v(f4p)=0.6 v(f4n)=0.6 v(cmo4)={level_cmi} v(cmi4)={level_cmi}
.nodeset v(h4)={2*level_cmi-0.6} v(xs4.sump)={level_vcmi} v(xs4.sumn)={level_vcmi}
.nodeset v(xs4.xa.tail)={level_tail} v(xs4.nsp)={level_ns} v(xs4.nsn)={level_ns}
.nodeset v(xs4.psp)={level_ps} v(xs4.psn)={level_ps} v(gn4p)={level_ng} v(gn4n)={level_ng}
.nodeset v(bni4p)={level_ng} v(bni4n)={level_ng} v(xs4.xbn.tail)={level_bntail}
.nodeset v(xs4.xbn.fp)={level_bnf} v(xs4.xbn.fn)={level_bnf}
.nodeset v(dh4)=0 v(dl4)={vdd} v(xs4.dhb)={vdd} v(xs4.dlb)=0
.nodeset v(xs4.bqp)=0.6 v(xs4.bqn)=0.6 v(xs4.bzp)=0.6 v(xs4.bzn)=0.6 v(xs4.bfp)=0.6 v(xs4.bfn)=0.6

* stage 5
.nodeset v(o5p)=0.6 v(o5n)=0.6 v(f5p)=0.6 v(f5n)=0.6 v(cmo5)={level_cmi} v(cmi5)={level_cmi}
.nodeset v(h5)={2*level_cmi-0.6} v(xs5.sump)={level_vcmi} v(xs5.sumn)={level_vcmi}
.nodeset v(xs5.xa.tail)={level_tail} v(xs5.nsp)={level_ns} v(xs5.nsn)={level_ns}
.nodeset v(xs5.psp)={level_ps} v(xs5.psn)={level_ps} v(gn5p)={level_ng} v(gn5n)={level_ng}
.nodeset v(bni5p)={level_ng} v(bni5n)={level_ng} v(xs5.xbn.tail)={level_bntail}
.nodeset v(xs5.xbn.fp)={level_bnf} v(xs5.xbn.fn)={level_bnf}
.nodeset v(dh5)=0 v(dl5)={vdd} v(xs5.dhb)={vdd} v(xs5.dlb)=0
.nodeset v(xs5.bqp)=0.6 v(xs5.bqn)=0.6 v(xs5.bzp)=0.6 v(xs5.bzn)=0.6 v(xs5.bfp)=0.6 v(xs5.bfn)=0.6

* stage 6
.nodeset v(o6p)=0.6 v(o6n)=0.6 v(f6p)=0.6 v(f6n)=0.6 v(cmo6)={level_cmi} v(cmi6)={level_cmi}
.nodeset v(h6)={2*level_cmi-0.6} v(xs6.sump)={level_vcmi} v(xs6.sumn)={level_vcmi}
.nodeset v(xs6.xa.tail)={level_tail} v(xs6.nsp)={level_ns} v(xs6.nsn)={level_ns}
.nodeset v(xs6.psp)={level_ps} v(xs6.psn)={level_ps} v(gn6p)={level_ng} v(gn6n)={level_ng}
.nodeset v(bni6p)={level_ng} v(bni6n)={level_ng} v(xs6.xbn.tail)={level_bntail}
.nodeset v(xs6.xbn.fp)={level_bnf} v(xs6.xbn.fn)={level_bnf}
.nodeset v(dh6)=0 v(dl6)={vdd} v(xs6.dhb)={vdd} v(xs6.dlb)=0
.nodeset v(xs6.bqp)=0.6 v(xs6.bqn)=0.6 v(xs6.bzp)=0.6 v(xs6.bzn)=0.6 v(xs6.bfp)=0.6 v(xs6.bfn)=0.6

.control
option klu
set wr_singlescale
set wr_vecnames

* Loop kinds: name, mode, amplifier-side net (stage number, then p or n for a pair, appended),
* first and last stage. dm drives a P/N pair in antiphase, cm drives it in phase and single
* drives one point. Every kind gives a loop file pm_s<stage>_<name>.txt per stage.
set kinds = ( dm dm o 1 6 cm single cmo 1 6 bndm dm gn 1 6 bncm cm gn 1 6 bpdm dm gp 1 2 bpcm cm gp 1 2 )

* odd stages amplify in phase 2, even ones in phase 1
foreach phase 2 1
  if $phase = 2
    alter vp1 dc = 0
    alter vp1b dc = $&supply
    alter vp1e dc = 0
    alter vp1eb dc = $&supply
    alter vp1d dc = 0
    alter vp1db dc = $&supply
    alter vp2 dc = $&supply
    alter vp2b dc = 0
    alter vp2e dc = $&supply
    alter vp2eb dc = 0
    alter vp2d dc = $&supply
    alter vp2db dc = 0
  else
    alter vp1 dc = $&supply
    alter vp1b dc = 0
    alter vp1e dc = $&supply
    alter vp1eb dc = 0
    alter vp1d dc = $&supply
    alter vp1db dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $&supply
    alter vp2e dc = 0
    alter vp2eb dc = $&supply
    alter vp2d dc = 0
    alter vp2db dc = $&supply
  end

  * The operating point must be the working one: every output common mode at VCM, and every
  * booster holding its cascode sources near its set point, off both rails. A booster output at
  * a rail turns its cascode off and leaves its sources far from the set point.
  op
  set kinds_now = ( $kinds )
  foreach stage 1 2 3 4 5 6
    let common_mv = ((v(o{$stage}p) + v(o{$stage}n)) / 2 - v(vcm)) * 1e3
    let sense_n_mv = ((v(xs{$stage}.nsp) + v(xs{$stage}.nsn)) / 2 - v(vsetn)) * 1e3
    let gate_n = min(min(v(gn{$stage}p), v(gn{$stage}n)), $&supply - max(v(gn{$stage}p), v(gn{$stage}n)))
    let sense_p_mv = 0
    let gate_p = 1
    if $stage <= 2
      let sense_p_mv = ((v(xs{$stage}.psp) + v(xs{$stage}.psn)) / 2 - v(vsetp)) * 1e3
      let gate_p = min(min(v(gp{$stage}p), v(gp{$stage}n)), $&supply - max(v(gp{$stage}p), v(gp{$stage}n)))
    end
    let rail_mv = min(gate_n, gate_p) * 1e3
    echo "phase $phase, S$stage: output common mode $&common_mv mV from VCM, NMOS cascode sources $&sense_n_mv mV from VSETN, PMOS cascode sources $&sense_p_mv mV from VSETP, booster outputs $&rail_mv mV from a rail"
    if abs(common_mv) > 1 or abs(sense_n_mv) > 60 or abs(sense_p_mv) > 60 or rail_mv < 100
      echo "phase $phase, S$stage: not the working operating point, so no loop of this phase is written"
      set kinds_now = ( )
    end
  end
  destroy $curplot

  * one kind at a time
  set field = 0
  foreach word $kinds_now
    let counted = $field + 1
    set field = "$&counted"
    if $field = 1
      set kind = $word
    end
    if $field = 2
      set mode = $word
    end
    if $field = 3
      set net = $word
    end
    if $field = 4
      set first = $word
    end
    if $field = 5
      set last = $word
      set field = 0
      strcmp single $mode single
      strcmp common $mode cm
      strcmp differential $mode dm

      * stages that amplify in this phase and have this kind of loop
      set stages = ( )
      foreach stage 1 2 3 4 5 6
        let parity = $stage - 2 * floor($stage / 2)
        if parity = $phase - 1 and $stage >= $first and $stage <= $last
          set stages = ( $stages $stage )
        end
      end

      * A differential injection leaves the shared bias and reference lines still, so those
      * stages share one run. A common-mode one moves them, by up to 6 degrees in another stage's
      * margin at tt, so each of those stages gets a run of its own.
      set groups = ( $stages )
      if $differential = 0
        set groups = ( all )
      end
      foreach group $groups
        set injected = ( )
        foreach stage $stages
          strcmp whole $group all
          strcmp same $group $stage
          if $whole = 0 or $same = 0
            set injected = ( $injected $stage )
          end
        end

        * voltage injection, Tv = -vy/vx with vx = vy + 1
        foreach stage $injected
          if $single = 0
            alter @vb_{$net}{$stage}[acmag] = 1
          else
            if $common = 0
              alter @vb_{$net}{$stage}p[acmag] = 1
              alter @vb_{$net}{$stage}n[acmag] = 1
            else
              alter @vb_{$net}{$stage}p[acmag] = 0.5
              alter @vb_{$net}{$stage}n[acmag] = 0.5
              alter @vb_{$net}{$stage}n[acphase] = 180
            end
          end
        end
        ac dec 20 10k 10g
        set voltage_plot = $curplot
        foreach stage $injected
          if $single = 0
            let vy = v({$net}{$stage})
            alter @vb_{$net}{$stage}[acmag] = 0
          else
            if $common = 0
              let vy = (v({$net}{$stage}p) + v({$net}{$stage}n)) / 2
            else
              let vy = v({$net}{$stage}p) - v({$net}{$stage}n)
            end
            alter @vb_{$net}{$stage}p[acmag] = 0
            alter @vb_{$net}{$stage}n[acmag] = 0
            alter @vb_{$net}{$stage}n[acphase] = 0
          end
          let tv{$stage} = -vy / (vy + 1)
        end

        * current injection, Ti = 1/ix - 1 with ix the share that enters the return side
        foreach stage $injected
          if $single = 0
            alter @ij_{$net}{$stage}[acmag] = 1
          else
            alter @ij_{$net}{$stage}p[acmag] = 0.5
            alter @ij_{$net}{$stage}n[acmag] = 0.5
            if $common <> 0
              alter @ij_{$net}{$stage}n[acphase] = 180
            end
          end
        end
        ac dec 20 10k 10g
        foreach stage $injected
          if $single = 0
            let ix = -i(vb_{$net}{$stage})
            alter @ij_{$net}{$stage}[acmag] = 0
          else
            if $common = 0
              let ix = -(i(vb_{$net}{$stage}p) + i(vb_{$net}{$stage}n))
            else
              let ix = -(i(vb_{$net}{$stage}p) - i(vb_{$net}{$stage}n))
            end
            alter @ij_{$net}{$stage}p[acmag] = 0
            alter @ij_{$net}{$stage}n[acmag] = 0
            alter @ij_{$net}{$stage}n[acphase] = 0
          end
          let ti = 1 / ix - 1
          let tv = {$voltage_plot}.tv{$stage}
          let tv_re = real(tv)
          let tv_im = imag(tv)
          let ti_re = real(ti)
          let ti_im = imag(ti)
          wrdata pm_s{$stage}_{$kind}.txt tv_re tv_im ti_re ti_im
        end
        destroy $voltage_plot
        destroy $curplot
      end
    end
  end
end
.endc
.end
