* sndr40: Cocado, -1 dBFS coherent sine, 13 cycles in 64 samples, 40 MS/s
.param period=25n
.param fin={13/64/period}
.param amplitude={0.25*10**(-1/20)}
.csparam period={period}
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

.include cells/cocado_core.spice
.include cells/cocado.spice
.model cocado_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cocado_logic.vvp"] delay=0.5n

* supplies and references
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* input, clock and PD
Vinp inp_src 0 sin(0.6 {amplitude} {fin})
Vinn inn_src 0 sin(0.6 {-amplitude} {fin})
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

Xadc inp inn refp refn ibias clk pd d0 d1 d2 d3 d4 d5 d6 d7 valid vdda vddd 0 cocado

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
.ic v(xadc.xcore.vbn)={level_vbn} v(xadc.xcore.vbpc)={level_vbpc} v(xadc.xcore.vbp)={level_vbp}
+ v(xadc.xcore.vcmi)={level_vcmi} v(xadc.xcore.vsetn)={level_vsetn} v(xadc.xcore.vbbp)={level_vbbp}
+ v(xadc.xcore.vbbns)={level_vbbns} v(xadc.xcore.vbbnc)={level_vbbnc}
+ v(xadc.xcore.vsetp)={level_vsetp} v(xadc.xcore.vbbn)={level_vbbn}
+ v(xadc.xcore.vbbps)={level_vbbps} v(xadc.xcore.vbbpc)={level_vbbpc}
.ic v(xadc.xcore.xs1.sump)={level_vcmi} v(xadc.xcore.xs1.sumn)={level_vcmi} v(xadc.xcore.o1p)=0.6
+ v(xadc.xcore.o1n)=0.6 v(xadc.xcore.cm1)={level_cmi} v(xadc.xcore.xs1.xf_tp)={level_vbp}
+ v(xadc.xcore.xs1.xf_tn)={level_vbp} v(xadc.xcore.xs1.xf_bp)=0.6 v(xadc.xcore.xs1.xf_bn)=0.6
+ v(xadc.xcore.xs1.xa_tail)={level_tail} v(xadc.xcore.xs1.nsp)={level_ns}
+ v(xadc.xcore.xs1.nsn)={level_ns} v(xadc.xcore.gn1p)={level_ng} v(xadc.xcore.gn1n)={level_ng}
+ v(xadc.xcore.xs1.psp)={level_ps} v(xadc.xcore.xs1.psn)={level_ps}
+ v(xadc.xcore.xs1.xbn_tail)={level_bntail} v(xadc.xcore.xs1.xbn_fp)={level_bnf}
+ v(xadc.xcore.xs1.xbn_fn)={level_bnf} v(xadc.xcore.gp1p)={level_pg} v(xadc.xcore.gp1n)={level_pg}
+ v(xadc.xcore.xs1.xbp_tail)={level_bptail} v(xadc.xcore.xs1.xbp_fp)={level_bpf}
+ v(xadc.xcore.xs1.xbp_fn)={level_bpf}
.ic v(xadc.xcore.xs2.sump)={level_vcmi} v(xadc.xcore.xs2.sumn)={level_vcmi} v(xadc.xcore.o2p)=0.6
+ v(xadc.xcore.o2n)=0.6 v(xadc.xcore.cm2)={level_cmi} v(xadc.xcore.xs2.xf_tp)={level_vbp}
+ v(xadc.xcore.xs2.xf_tn)={level_vbp} v(xadc.xcore.xs2.xf_bp)=0.6 v(xadc.xcore.xs2.xf_bn)=0.6
+ v(xadc.xcore.xs2.xa_tail)={level_tail} v(xadc.xcore.xs2.nsp)={level_ns}
+ v(xadc.xcore.xs2.nsn)={level_ns} v(xadc.xcore.gn2p)={level_ng} v(xadc.xcore.gn2n)={level_ng}
+ v(xadc.xcore.xs2.psp)={level_ps} v(xadc.xcore.xs2.psn)={level_ps}
+ v(xadc.xcore.xs2.xbn_tail)={level_bntail} v(xadc.xcore.xs2.xbn_fp)={level_bnf}
+ v(xadc.xcore.xs2.xbn_fn)={level_bnf} v(xadc.xcore.gp2p)={level_pg} v(xadc.xcore.gp2n)={level_pg}
+ v(xadc.xcore.xs2.xbp_tail)={level_bptail} v(xadc.xcore.xs2.xbp_fp)={level_bpf}
+ v(xadc.xcore.xs2.xbp_fn)={level_bpf}
.ic v(xadc.xcore.xs3.sump)={level_vcmi} v(xadc.xcore.xs3.sumn)={level_vcmi} v(xadc.xcore.o3p)=0.6
+ v(xadc.xcore.o3n)=0.6 v(xadc.xcore.cm3)={level_cmi} v(xadc.xcore.xs3.xf.tp)={level_vbp}
+ v(xadc.xcore.xs3.xf.tn)={level_vbp} v(xadc.xcore.xs3.xf.bp)=0.6 v(xadc.xcore.xs3.xf.bn)=0.6
+ v(xadc.xcore.xs3.xa.tail)={level_tail} v(xadc.xcore.xs3.nsp)={level_ns}
+ v(xadc.xcore.xs3.nsn)={level_ns} v(xadc.xcore.gn3p)={level_ng} v(xadc.xcore.gn3n)={level_ng}
+ v(xadc.xcore.xs3.psp)={level_ps} v(xadc.xcore.xs3.psn)={level_ps}
+ v(xadc.xcore.xs3.xbn.tail)={level_bntail} v(xadc.xcore.xs3.xbn.fp)={level_bnf}
+ v(xadc.xcore.xs3.xbn.fn)={level_bnf}
.ic v(xadc.xcore.xs4.sump)={level_vcmi} v(xadc.xcore.xs4.sumn)={level_vcmi} v(xadc.xcore.o4p)=0.6
+ v(xadc.xcore.o4n)=0.6 v(xadc.xcore.cm4)={level_cmi} v(xadc.xcore.xs4.xf.tp)={level_vbp}
+ v(xadc.xcore.xs4.xf.tn)={level_vbp} v(xadc.xcore.xs4.xf.bp)=0.6 v(xadc.xcore.xs4.xf.bn)=0.6
+ v(xadc.xcore.xs4.xa.tail)={level_tail} v(xadc.xcore.xs4.nsp)={level_ns}
+ v(xadc.xcore.xs4.nsn)={level_ns} v(xadc.xcore.gn4p)={level_ng} v(xadc.xcore.gn4n)={level_ng}
+ v(xadc.xcore.xs4.psp)={level_ps} v(xadc.xcore.xs4.psn)={level_ps}
+ v(xadc.xcore.xs4.xbn.tail)={level_bntail} v(xadc.xcore.xs4.xbn.fp)={level_bnf}
+ v(xadc.xcore.xs4.xbn.fn)={level_bnf}
.ic v(xadc.xcore.xs5.sump)={level_vcmi} v(xadc.xcore.xs5.sumn)={level_vcmi} v(xadc.xcore.o5p)=0.6
+ v(xadc.xcore.o5n)=0.6 v(xadc.xcore.cm5)={level_cmi} v(xadc.xcore.xs5.xf.tp)={level_vbp}
+ v(xadc.xcore.xs5.xf.tn)={level_vbp} v(xadc.xcore.xs5.xf.bp)=0.6 v(xadc.xcore.xs5.xf.bn)=0.6
+ v(xadc.xcore.xs5.xa.tail)={level_tail} v(xadc.xcore.xs5.nsp)={level_ns}
+ v(xadc.xcore.xs5.nsn)={level_ns} v(xadc.xcore.gn5p)={level_ng} v(xadc.xcore.gn5n)={level_ng}
+ v(xadc.xcore.xs5.psp)={level_ps} v(xadc.xcore.xs5.psn)={level_ps}
+ v(xadc.xcore.xs5.xbn.tail)={level_bntail} v(xadc.xcore.xs5.xbn.fp)={level_bnf}
+ v(xadc.xcore.xs5.xbn.fn)={level_bnf}
.ic v(xadc.xcore.xs6.sump)={level_vcmi} v(xadc.xcore.xs6.sumn)={level_vcmi} v(xadc.xcore.o6p)=0.6
+ v(xadc.xcore.o6n)=0.6 v(xadc.xcore.cm6)={level_cmi} v(xadc.xcore.xs6.xf.tp)={level_vbp}
+ v(xadc.xcore.xs6.xf.tn)={level_vbp} v(xadc.xcore.xs6.xf.bp)=0.6 v(xadc.xcore.xs6.xf.bn)=0.6
+ v(xadc.xcore.xs6.xa.tail)={level_tail} v(xadc.xcore.xs6.nsp)={level_ns}
+ v(xadc.xcore.xs6.nsn)={level_ns} v(xadc.xcore.gn6p)={level_ng} v(xadc.xcore.gn6n)={level_ng}
+ v(xadc.xcore.xs6.psp)={level_ps} v(xadc.xcore.xs6.psn)={level_ps}
+ v(xadc.xcore.xs6.xbn.tail)={level_bntail} v(xadc.xcore.xs6.xbn.fp)={level_bnf}
+ v(xadc.xcore.xs6.xbn.fn)={level_bnf}
* end of preset

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
+ i(vvdda) i(vvddd) i(vrefp) i(vrefn)
let tstop = 74.5*period
* The run starts from the preset nodes (uic), because the operating point that follows the
* first event pass of the XSPICE bridges fails to converge.
* CPU: the XSPICE bridges cut trtol to 1 unless xtrtol restores it, reltol = 1e-3 halves the
* time points again, and KLU factors the matrix in a third of the default solver's time.
* trtol = 10 stopped this start at ss with "timestep too small" 3.9 ns in, so it stays at 7.
* The trapezoidal rule takes a third fewer iterations than gear.
option reltol=1e-3 xtrtol=7 klu method=trap
tran 1n $&tstop uic

* power over the 64 periods in which the record's samples are taken
let start = 7*period
let stop = 71*period
meas tran idda avg i(vvdda) from=$&start to=$&stop
meas tran iddd avg i(vvddd) from=$&start to=$&stop
meas tran irefp avg i(vrefp) from=$&start to=$&stop
meas tran irefn avg i(vrefn) from=$&start to=$&stop
let power_mw = -1e3*(vdd_level*idda + vddd_level*iddd + 0.85*irefp + 0.35*irefn)
echo "power_mw = $&power_mw"

linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata sndr_pins.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
.endc
.end
