* model core: cocado_core over a short staircase with two ramps, for the stage transfers
.include @HEADER@
.include @NETLIST@
.include @ROOT@/cells/cocado_core.spice
.include @ROOT@/benches/sndr_stimulus.inc

* supplies and references
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* input, clock and PD as in the sndr bench
Vinp inp_src 0 pwl(@INP@)
Vinn inn_src 0 pwl(@INN@)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

Xcore inp inn refp refn ibias clk pd dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dh5 dl5 dh6 dl6
+ f0 f1 f2 clkd vdda 0 cocado_core

* Preset: every bias line, OTA, booster and CMFB node at its nominal level, as in the sndr bench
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
.ic v(xcore.vbn)={level_vbn} v(xcore.vbpc)={level_vbpc} v(xcore.vbp)={level_vbp}
+ v(xcore.vcmi)={level_vcmi} v(xcore.vsetn)={level_vsetn} v(xcore.vbbp)={level_vbbp}
+ v(xcore.vbbns)={level_vbbns} v(xcore.vbbnc)={level_vbbnc}
+ v(xcore.vsetp)={level_vsetp} v(xcore.vbbn)={level_vbbn}
+ v(xcore.vbbps)={level_vbbps} v(xcore.vbbpc)={level_vbbpc}
.ic v(xcore.xs1.sump)={level_vcmi} v(xcore.xs1.sumn)={level_vcmi} v(xcore.o1p)=0.6
+ v(xcore.o1n)=0.6 v(xcore.cm1)={level_cmi} v(xcore.xs1.xf_tp)={level_vbp}
+ v(xcore.xs1.xf_tn)={level_vbp} v(xcore.xs1.xf_bp)=0.6 v(xcore.xs1.xf_bn)=0.6
+ v(xcore.xs1.xa_tail)={level_tail} v(xcore.xs1.nsp)={level_ns}
+ v(xcore.xs1.nsn)={level_ns} v(xcore.gn1p)={level_ng} v(xcore.gn1n)={level_ng}
+ v(xcore.xs1.psp)={level_ps} v(xcore.xs1.psn)={level_ps}
+ v(xcore.xs1.xbn_tail)={level_bntail} v(xcore.xs1.xbn_fp)={level_bnf}
+ v(xcore.xs1.xbn_fn)={level_bnf} v(xcore.gp1p)={level_pg} v(xcore.gp1n)={level_pg}
+ v(xcore.xs1.xbp_tail)={level_bptail} v(xcore.xs1.xbp_fp)={level_bpf}
+ v(xcore.xs1.xbp_fn)={level_bpf}
.ic v(xcore.xs2.sump)={level_vcmi} v(xcore.xs2.sumn)={level_vcmi} v(xcore.o2p)=0.6
+ v(xcore.o2n)=0.6 v(xcore.cm2)={level_cmi} v(xcore.xs2.xf_tp)={level_vbp}
+ v(xcore.xs2.xf_tn)={level_vbp} v(xcore.xs2.xf_bp)=0.6 v(xcore.xs2.xf_bn)=0.6
+ v(xcore.xs2.xa_tail)={level_tail} v(xcore.xs2.nsp)={level_ns}
+ v(xcore.xs2.nsn)={level_ns} v(xcore.gn2p)={level_ng} v(xcore.gn2n)={level_ng}
+ v(xcore.xs2.psp)={level_ps} v(xcore.xs2.psn)={level_ps}
+ v(xcore.xs2.xbn_tail)={level_bntail} v(xcore.xs2.xbn_fp)={level_bnf}
+ v(xcore.xs2.xbn_fn)={level_bnf} v(xcore.gp2p)={level_pg} v(xcore.gp2n)={level_pg}
+ v(xcore.xs2.xbp_tail)={level_bptail} v(xcore.xs2.xbp_fp)={level_bpf}
+ v(xcore.xs2.xbp_fn)={level_bpf}
.ic v(xcore.xs3.sump)={level_vcmi} v(xcore.xs3.sumn)={level_vcmi} v(xcore.o3p)=0.6
+ v(xcore.o3n)=0.6 v(xcore.cm3)={level_cmi} v(xcore.xs3.xf.tp)={level_vbp}
+ v(xcore.xs3.xf.tn)={level_vbp} v(xcore.xs3.xf.bp)=0.6 v(xcore.xs3.xf.bn)=0.6
+ v(xcore.xs3.xa.tail)={level_tail} v(xcore.xs3.nsp)={level_ns}
+ v(xcore.xs3.nsn)={level_ns} v(xcore.gn3p)={level_ng} v(xcore.gn3n)={level_ng}
+ v(xcore.xs3.psp)={level_ps} v(xcore.xs3.psn)={level_ps}
+ v(xcore.xs3.xbn.tail)={level_bntail} v(xcore.xs3.xbn.fp)={level_bnf}
+ v(xcore.xs3.xbn.fn)={level_bnf}
.ic v(xcore.xs4.sump)={level_vcmi} v(xcore.xs4.sumn)={level_vcmi} v(xcore.o4p)=0.6
+ v(xcore.o4n)=0.6 v(xcore.cm4)={level_cmi} v(xcore.xs4.xf.tp)={level_vbp}
+ v(xcore.xs4.xf.tn)={level_vbp} v(xcore.xs4.xf.bp)=0.6 v(xcore.xs4.xf.bn)=0.6
+ v(xcore.xs4.xa.tail)={level_tail} v(xcore.xs4.nsp)={level_ns}
+ v(xcore.xs4.nsn)={level_ns} v(xcore.gn4p)={level_ng} v(xcore.gn4n)={level_ng}
+ v(xcore.xs4.psp)={level_ps} v(xcore.xs4.psn)={level_ps}
+ v(xcore.xs4.xbn.tail)={level_bntail} v(xcore.xs4.xbn.fp)={level_bnf}
+ v(xcore.xs4.xbn.fn)={level_bnf}
.ic v(xcore.xs5.sump)={level_vcmi} v(xcore.xs5.sumn)={level_vcmi} v(xcore.o5p)=0.6
+ v(xcore.o5n)=0.6 v(xcore.cm5)={level_cmi} v(xcore.xs5.xf.tp)={level_vbp}
+ v(xcore.xs5.xf.tn)={level_vbp} v(xcore.xs5.xf.bp)=0.6 v(xcore.xs5.xf.bn)=0.6
+ v(xcore.xs5.xa.tail)={level_tail} v(xcore.xs5.nsp)={level_ns}
+ v(xcore.xs5.nsn)={level_ns} v(xcore.gn5p)={level_ng} v(xcore.gn5n)={level_ng}
+ v(xcore.xs5.psp)={level_ps} v(xcore.xs5.psn)={level_ps}
+ v(xcore.xs5.xbn.tail)={level_bntail} v(xcore.xs5.xbn.fp)={level_bnf}
+ v(xcore.xs5.xbn.fn)={level_bnf}
.ic v(xcore.xs6.sump)={level_vcmi} v(xcore.xs6.sumn)={level_vcmi} v(xcore.o6p)=0.6
+ v(xcore.o6n)=0.6 v(xcore.cm6)={level_cmi} v(xcore.xs6.xf.tp)={level_vbp}
+ v(xcore.xs6.xf.tn)={level_vbp} v(xcore.xs6.xf.bp)=0.6 v(xcore.xs6.xf.bn)=0.6
+ v(xcore.xs6.xa.tail)={level_tail} v(xcore.xs6.nsp)={level_ns}
+ v(xcore.xs6.nsn)={level_ns} v(xcore.gn6p)={level_ng} v(xcore.gn6n)={level_ng}
+ v(xcore.xs6.psp)={level_ps} v(xcore.xs6.psn)={level_ps}
+ v(xcore.xs6.xbn.tail)={level_bntail} v(xcore.xs6.xbn.fp)={level_bnf}
+ v(xcore.xs6.xbn.fn)={level_bnf}

.control
save v(clk) v(inp) v(inn) v(refp) v(refn) v(xcore.p1e) v(xcore.p2e) v(xcore.p1d) v(xcore.p2d)
+ v(xcore.o1p) v(xcore.o1n) v(xcore.o2p) v(xcore.o2n) v(xcore.o3p) v(xcore.o3n)
+ v(xcore.o4p) v(xcore.o4n) v(xcore.o5p) v(xcore.o5n) v(xcore.o6p) v(xcore.o6n)
+ v(dh1) v(dl1) v(dh2) v(dl2) v(dh3) v(dl3) v(dh4) v(dl4) v(dh5) v(dl5) v(dh6) v(dl6)
+ v(f0) v(f1) v(f2)
let tstop = @STOP@
* The run starts from the presets (uic) and keeps the sndr bench's reltol = 1e-3 and 1 ns step
* ceiling, which took 144 s of CPU at tt. The solver error is about 0.15 LSB on a stage output.
option reltol=1e-3 klu
tran 1n $&tstop uic

* raw time points, so that the settling waveforms keep their own steps
set wr_singlescale
set wr_vecnames
wrdata core_pins.txt v(clk) v(inp) v(inn) v(refp) v(refn) v(xcore.p1e) v(xcore.p2e)
+ v(xcore.p1d) v(xcore.p2d)
+ v(xcore.o1p) v(xcore.o1n) v(xcore.o2p) v(xcore.o2n) v(xcore.o3p) v(xcore.o3n)
+ v(xcore.o4p) v(xcore.o4n) v(xcore.o5p) v(xcore.o5n) v(xcore.o6p) v(xcore.o6n)
+ v(dh1) v(dl1) v(dh2) v(dl2) v(dh3) v(dl3) v(dh4) v(dl4) v(dh5) v(dl5) v(dh6) v(dl6)
+ v(f0) v(f1) v(f2)
.endc
.end
