* power_split: Cocado power by block at 20 MS/s, every block group on its own supply
.include $ROOT/benches/sndr_stimulus.inc
.csparam period={period}
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/cocado_logic_cells.spice

* supplies, one a group
Vclockgen vdda_clockgen 0 {vdd}
Vbias vdda_bias 0 {vdd}
Vladder vdda_ladder 0 {vdd}
Vs1 vdda_s1 0 {vdd}
Vs2 vdda_s2 0 {vdd}
Vs3_6 vdda_s3_6 0 {vdd}
Vflash vdda_flash 0 {vdd}
Vlogic vddd 0 {vddd}

* references and bias current
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* input, clock and PD, as in the sndr bench
Vinp inp_src 0 sin(0.6 {amplitude} {fin})
Vinn inn_src 0 sin(0.6 {-amplitude} {fin})
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

* The lines below repeat cocado_core's instances and estimated routing with the supplies split,
* so any change to that cell must be made here too.

* clocks, bias, references
Xclk clk pd P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB SO SE FS CLKD vdda_clockgen 0 clockgen
Xbias ibias pd VBN VBPC VBP VCMI VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC vdda_bias 0 bias
Xladder refp refn pd T12 T14 T15 T16 T17 T18 T20 VCM vdda_ladder 0 ladder

* estimated top-level routing
Crp1 P1 0 60f
Crp1b P1B 0 60f
Crp1e P1E 0 60f
Crp1eb P1EB 0 60f
Crp1d P1D 0 60f
Crp1db P1DB 0 60f
Crp2 P2 0 60f
Crp2b P2B 0 60f
Crp2e P2E 0 60f
Crp2eb P2EB 0 60f
Crp2d P2D 0 60f
Crp2db P2DB 0 60f
Crso SO 0 60f
Crse SE 0 60f
Crfs FS 0 60f
Crvbn VBN 0 60f
Crvcmi VCMI 0 60f
Crvbp VBP 0 60f
Crvsetn VSETN 0 60f
Crvbbp VBBP 0 60f
Crvbbns VBBNS 0 60f
Crvbbnc VBBNC 0 60f
Crvbpc VBPC 0 40f
Crvsetp VSETP 0 25f
Crvbbn VBBN 0 25f
Crvbbps VBBPS 0 25f
Crvbbpc VBBPC 0 25f
Crt15 T15 0 60f
Crt17 T17 0 60f
Crt14 T14 0 60f
Crt18 T18 0 60f
Crvcm VCM 0 60f
Crt12 T12 0 10f
Crt20 T20 0 10f
Crt16 T16 0 10f

* stages 1 and 2, unity gain
Xs1 inp inn O1P O1N O1P O1N CM1 CM1 GN1P GN1N GN1P GN1N GP1P GP1N GP1P GP1N
+ refp refn refp refn VCM VCMI T20 T12 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC pd DH1 DL1 vdda_s1 0 mdac_ug
Xs2 O1P O1N O2P O2N O2P O2N CM2 CM2 GN2P GN2N GN2P GN2N GP2P GP2N GP2P GP2N
+ refp refn VCM VCM VCM VCMI T18 T14 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC pd DH2 DL2 vdda_s2 0 mdac_ug

* stages 3 to 6, flip-around
Xs3 O2P O2N O3P O3N O3P O3N CM3 CM3 GN3P GN3N GN3P GN3N
+ refp refn VCM VCMI T17 T15 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC pd DH3 DL3 vdda_s3_6 0 mdac_fa
Xs4 O3P O3N O4P O4N O4P O4N CM4 CM4 GN4P GN4N GN4P GN4N
+ refp refn VCM VCMI T17 T15 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC pd DH4 DL4 vdda_s3_6 0 mdac_fa
Xs5 O4P O4N O5P O5N O5P O5N CM5 CM5 GN5P GN5N GN5P GN5N
+ refp refn VCM VCMI T17 T15 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC pd DH5 DL5 vdda_s3_6 0 mdac_fa
Xs6 O5P O5N O6P O6N O6P O6N CM6 CM6 GN6P GN6N GN6P GN6N
+ refp refn VCM VCMI T17 T15 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC pd DH6 DL6 vdda_s3_6 0 mdac_fa

* flash and S6 dummy
Xf0 O6P O6N T14 T18 FS F0 F0B vdda_flash 0 comparator
Xf1 O6P O6N T16 T16 FS F1 F1B vdda_flash 0 comparator
Xf2 O6P O6N T18 T14 FS F2 F2B vdda_flash 0 comparator
Cwf0 F0 0 4f
Cwf0b F0B 0 4f
Cwf1 F1 0 4f
Cwf1b F1B 0 4f
Cwf2 F2 0 4f
Cwf2b F2B 0 4f
Xdummy O6P O6N VCMI P1 P1B P1E P1EB vdda_flash 0 fa_dummy

* logic as kit cells
Xlogic CLKD pd DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 F0 F1 F2
+ d0 d1 d2 d3 d4 d5 d6 d7 valid vddd 0 cocado_logic_cells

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
.ic v(vbn)={level_vbn} v(vbpc)={level_vbpc} v(vbp)={level_vbp}
+ v(vcmi)={level_vcmi} v(vsetn)={level_vsetn} v(vbbp)={level_vbbp}
+ v(vbbns)={level_vbbns} v(vbbnc)={level_vbbnc}
+ v(vsetp)={level_vsetp} v(vbbn)={level_vbbn}
+ v(vbbps)={level_vbbps} v(vbbpc)={level_vbbpc}
.ic v(xs1.sump)={level_vcmi} v(xs1.sumn)={level_vcmi} v(o1p)=0.6
+ v(o1n)=0.6 v(cm1)={level_cmi} v(xs1.xf_tp)={level_vbp}
+ v(xs1.xf_tn)={level_vbp} v(xs1.xf_bp)=0.6 v(xs1.xf_bn)=0.6
+ v(xs1.xa_tail)={level_tail} v(xs1.nsp)={level_ns}
+ v(xs1.nsn)={level_ns} v(gn1p)={level_ng} v(gn1n)={level_ng}
+ v(xs1.psp)={level_ps} v(xs1.psn)={level_ps}
+ v(xs1.xbn_tail)={level_bntail} v(xs1.xbn_fp)={level_bnf}
+ v(xs1.xbn_fn)={level_bnf} v(gp1p)={level_pg} v(gp1n)={level_pg}
+ v(xs1.xbp_tail)={level_bptail} v(xs1.xbp_fp)={level_bpf}
+ v(xs1.xbp_fn)={level_bpf}
.ic v(xs2.sump)={level_vcmi} v(xs2.sumn)={level_vcmi} v(o2p)=0.6
+ v(o2n)=0.6 v(cm2)={level_cmi} v(xs2.xf_tp)={level_vbp}
+ v(xs2.xf_tn)={level_vbp} v(xs2.xf_bp)=0.6 v(xs2.xf_bn)=0.6
+ v(xs2.xa_tail)={level_tail} v(xs2.nsp)={level_ns}
+ v(xs2.nsn)={level_ns} v(gn2p)={level_ng} v(gn2n)={level_ng}
+ v(xs2.psp)={level_ps} v(xs2.psn)={level_ps}
+ v(xs2.xbn_tail)={level_bntail} v(xs2.xbn_fp)={level_bnf}
+ v(xs2.xbn_fn)={level_bnf} v(gp2p)={level_pg} v(gp2n)={level_pg}
+ v(xs2.xbp_tail)={level_bptail} v(xs2.xbp_fp)={level_bpf}
+ v(xs2.xbp_fn)={level_bpf}
.ic v(xs3.sump)={level_vcmi} v(xs3.sumn)={level_vcmi} v(o3p)=0.6
+ v(o3n)=0.6 v(cm3)={level_cmi} v(xs3.xf.tp)={level_vbp}
+ v(xs3.xf.tn)={level_vbp} v(xs3.xf.bp)=0.6 v(xs3.xf.bn)=0.6
+ v(xs3.xa.tail)={level_tail} v(xs3.nsp)={level_ns}
+ v(xs3.nsn)={level_ns} v(gn3p)={level_ng} v(gn3n)={level_ng}
+ v(xs3.psp)={level_ps} v(xs3.psn)={level_ps}
+ v(xs3.xbn.tail)={level_bntail} v(xs3.xbn.fp)={level_bnf}
+ v(xs3.xbn.fn)={level_bnf}
.ic v(xs4.sump)={level_vcmi} v(xs4.sumn)={level_vcmi} v(o4p)=0.6
+ v(o4n)=0.6 v(cm4)={level_cmi} v(xs4.xf.tp)={level_vbp}
+ v(xs4.xf.tn)={level_vbp} v(xs4.xf.bp)=0.6 v(xs4.xf.bn)=0.6
+ v(xs4.xa.tail)={level_tail} v(xs4.nsp)={level_ns}
+ v(xs4.nsn)={level_ns} v(gn4p)={level_ng} v(gn4n)={level_ng}
+ v(xs4.psp)={level_ps} v(xs4.psn)={level_ps}
+ v(xs4.xbn.tail)={level_bntail} v(xs4.xbn.fp)={level_bnf}
+ v(xs4.xbn.fn)={level_bnf}
.ic v(xs5.sump)={level_vcmi} v(xs5.sumn)={level_vcmi} v(o5p)=0.6
+ v(o5n)=0.6 v(cm5)={level_cmi} v(xs5.xf.tp)={level_vbp}
+ v(xs5.xf.tn)={level_vbp} v(xs5.xf.bp)=0.6 v(xs5.xf.bn)=0.6
+ v(xs5.xa.tail)={level_tail} v(xs5.nsp)={level_ns}
+ v(xs5.nsn)={level_ns} v(gn5p)={level_ng} v(gn5n)={level_ng}
+ v(xs5.psp)={level_ps} v(xs5.psn)={level_ps}
+ v(xs5.xbn.tail)={level_bntail} v(xs5.xbn.fp)={level_bnf}
+ v(xs5.xbn.fn)={level_bnf}
.ic v(xs6.sump)={level_vcmi} v(xs6.sumn)={level_vcmi} v(o6p)=0.6
+ v(o6n)=0.6 v(cm6)={level_cmi} v(xs6.xf.tp)={level_vbp}
+ v(xs6.xf.tn)={level_vbp} v(xs6.xf.bp)=0.6 v(xs6.xf.bn)=0.6
+ v(xs6.xa.tail)={level_tail} v(xs6.nsp)={level_ns}
+ v(xs6.nsn)={level_ns} v(gn6p)={level_ng} v(gn6n)={level_ng}
+ v(xs6.psp)={level_ps} v(xs6.psn)={level_ps}
+ v(xs6.xbn.tail)={level_bntail} v(xs6.xbn.fp)={level_bnf}
+ v(xs6.xbn.fn)={level_bnf}
* end of preset

.control
save i(vclockgen) i(vbias) i(vladder) i(vs1) i(vs2) i(vs3_6) i(vflash) i(vlogic)
+ i(vrefp) i(vrefn) v(ibias)
let tstop = 12*period
* The run starts from the preset nodes (uic), as the sndr bench does.
option reltol=1e-3 klu
tran 1n $&tstop uic

* whole clocks 4 to 12, and each half of them
let start = 4*period
let middle = 8*period
foreach source clockgen bias ladder s1 s2 s3_6 flash logic refp refn
  meas tran current_$source avg i(v$source) from=$&start to=$&tstop
  meas tran early_$source avg i(v$source) from=$&start to=$&middle
  meas tran late_$source avg i(v$source) from=$&middle to=$&tstop
end
meas tran ibias_pin_v avg v(ibias) from=$&start to=$&tstop

* power delivered by each source (REFN sinks current, so its share is negative)
let power_clockgen_uw = -1e6*vdd_level*current_clockgen
let power_bias_uw = -1e6*vdd_level*current_bias
let power_reference_uw = -1e6*(0.85*current_refp + 0.35*current_refn)
let power_ladder_uw = -1e6*vdd_level*current_ladder + power_reference_uw
let power_s1_uw = -1e6*vdd_level*current_s1
let power_s2_uw = -1e6*vdd_level*current_s2
let power_s3_6_uw = -1e6*vdd_level*current_s3_6
let power_flash_uw = -1e6*vdd_level*current_flash
let power_logic_uw = -1e6*vddd_level*current_logic
let power_total_uw = power_clockgen_uw + power_bias_uw + power_ladder_uw + power_s1_uw
+ + power_s2_uw + power_s3_6_uw + power_flash_uw + power_logic_uw
let reference_current_ua = -1e6*current_refp

* totals of the two halves, to show that the presets have settled
let early_uw = -1e6*(vdd_level*(early_clockgen + early_bias + early_ladder + early_s1
+ + early_s2 + early_s3_6 + early_flash) + vddd_level*early_logic
+ + 0.85*early_refp + 0.35*early_refn)
let late_uw = -1e6*(vdd_level*(late_clockgen + late_bias + late_ladder + late_s1
+ + late_s2 + late_s3_6 + late_flash) + vddd_level*late_logic
+ + 0.85*late_refp + 0.35*late_refn)
let window_change_pct = 100*(late_uw - early_uw)/power_total_uw

echo "power_clockgen_uw = $&power_clockgen_uw"
echo "power_bias_uw = $&power_bias_uw"
echo "power_ladder_uw = $&power_ladder_uw"
echo "power_reference_uw = $&power_reference_uw"
echo "reference_current_ua = $&reference_current_ua"
echo "power_s1_uw = $&power_s1_uw"
echo "power_s2_uw = $&power_s2_uw"
echo "power_s3_6_uw = $&power_s3_6_uw"
echo "power_flash_uw = $&power_flash_uw"
echo "power_logic_uw = $&power_logic_uw"
echo "power_total_uw = $&power_total_uw"
echo "window_change_pct = $&window_change_pct"
echo "ibias_pin_v = $&ibias_pin_v"
.endc
.end
