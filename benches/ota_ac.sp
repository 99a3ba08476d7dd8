* ota_ac: gain, swing, unity-gain frequency, headroom and booster loops of both OTA sizes

* supply, bias current, power-down
Vvdda vdda 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0
Xbias ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias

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

* differential drive around VCMI, input common mode fixed, one source for each OTA
Vdiff diff 0 dc 0 ac 1
Einp inp vcmi diff 0 0.5
Einn inn vcmi diff 0 -0.5
Vdiffs diffs 0 dc 0 ac 1
Esinp sinp vcmi diffs 0 0.5
Esinn sinn vcmi diffs 0 -0.5

* Each OTA's control input is held by a bench servo that puts its output common mode at
* 0.6 V, a stand-in for the CMFB. Its 1 Mohm and 1 F open the loop above a microhertz.
.func servo(vp, vn) {0.6 + 100*((vp + vn)/2 - 0.6)}

* stage 1-2 OTA with both boosters; the load per side stands for the next stage, C2 and C3
* and the CMFB sensing capacitor
Xbig inp inn bp bn cmib vbn bngp bngn bnsp bnsn bpgp bpgn bpsp bpsn vdda 0 ota
Xbign bnsp bnsn bngp bngn vsetn vbbp vbbns vbbnc vdda 0 booster_n
Xbigp bpsp bpsn bpgp bpgn vsetp vbbn vbbps vbbpc vdda 0 booster_p
XClbp bp 0 cap_cmim w=15.6u l=15.6u
XClbn bn 0 cap_cmim w=15.6u l=15.6u
Bcmb cmib_drive 0 v = servo(v(bp), v(bn))
Rcmb cmib_drive cmib 1meg
Ccmb cmib 0 1

* stage 3-6 OTA, NMOS side boosted, PMOS cascodes on VBPC
Xsmall sinp sinn sp sn cmis vbn sngp sngn snsp snsn vbpc vbpc spsp spsn vdda 0 ota size=0.5
Xsmalln snsp snsn sngp sngn vsetn vbbp vbbns vbbnc vdda 0 booster_n
XClsp sp 0 cap_cmim w=12.3u l=12.3u
XClsn sn 0 cap_cmim w=12.3u l=12.3u
Bcms cmis_drive 0 v = servo(v(sp), v(sn))
Rcms cmis_drive cmis 1meg
Ccms cmis 0 1

* Booster loops, measured in copies of both OTAs closed as in their stages: the stage 1-2 one
* with C2 + C3 = 200 fF of feedback and C1 = 100 fF from each input to ground, the stage 3-6
* one with 50 fF and 50 fF. 1 GH chokes hold the inputs at VCMI for the operating point. A test source sits
* in series with each booster's sense inputs; a booster input is a gate, so the voltage ratio
* across the source is the loop gain.
Lfbp vcmi fbp 1G
Lfbn vcmi fbn 1G
Xbigf fbp fbn fp fn cmif vbn fngp fngn fnsp fnsn fpgp fpgn fpsp fpsn vdda 0 ota
Xbigfn fnsp_in fnsn_in fngp fngn vsetn vbbp vbbns vbbnc vdda 0 booster_n
Xbigfp fpsp_in fpsn_in fpgp fpgn vsetp vbbn vbbps vbbpc vdda 0 booster_p
Cfbp fp fbn 200f
Cfbn fn fbp 200f
Cfgp fbp 0 100f
Cfgn fbn 0 100f
XClfp fp 0 cap_cmim w=15.6u l=15.6u
XClfn fn 0 cap_cmim w=15.6u l=15.6u
Bcmf cmif_drive 0 v = servo(v(fp), v(fn))
Rcmf cmif_drive cmif 1meg
Ccmf cmif 0 1
Vtbnp fnsp_in fnsp dc 0 ac 0
Vtbnn fnsn_in fnsn dc 0 ac 0
Vtbpp fpsp_in fpsp dc 0 ac 0
Vtbpn fpsn_in fpsn dc 0 ac 0

Lgsp vcmi gsp 1G
Lgsn vcmi gsn 1G
Xsmallf gsp gsn gp gn cmig vbn gngp gngn gnsp gnsn vbpc vbpc gpsp gpsn vdda 0 ota size=0.5
Xsmallfn gnsp_in gnsn_in gngp gngn vsetn vbbp vbbns vbbnc vdda 0 booster_n
Cgfp gp gsn 50f
Cgfn gn gsp 50f
Cggp gsp 0 50f
Cggn gsn 0 50f
XClgp gp 0 cap_cmim w=12.3u l=12.3u
XClgn gn 0 cap_cmim w=12.3u l=12.3u
Bcmg cmig_drive 0 v = servo(v(gp), v(gn))
Rcmg cmig_drive cmig 1meg
Ccmg cmig 0 1
Vtsnp gnsp_in gnsp dc 0 ac 0
Vtsnn gnsn_in gnsn dc 0 ac 0

* starting guesses for the operating point, fitted over the three corners
.nodeset v(vcmi)={1.26-0.59*vdd} v(vbn)={0.96-0.54*vdd} v(vsetn)={0.43-0.11*vdd} v(vsetp)={-0.33+1.10*vdd} v(vbbn)={0.85-0.33*vdd} v(vbbp)={-1.10+1.43*vdd} v(vbbnc)={1.34-0.65*vdd} v(vbbpc)={-1.41+1.59*vdd} v(vbbps)={-1.17+1.51*vdd} v(vbbns)={1.17-0.61*vdd} v(vbp)={-1.09+1.46*vdd} v(vbpc)={-1.40+1.57*vdd}
.nodeset v(xbias.xa)=0.14 v(xbias.xb)=0.13 v(xbias.yc)=0.18 v(xbias.yd)={-0.26+1.07*vdd} v(xbias.y9)={-0.29+1.08*vdd} v(xbias.p8)={-0.28+1.08*vdd} v(xbias.dd)={-0.26+1.07*vdd} v(xbias.dn)=0.17
.nodeset v(bp)=0.60 v(bn)=0.60 v(cmib)={-1.07+1.44*vdd} v(bnsp)={0.39-0.09*vdd} v(bnsn)={0.39-0.09*vdd} v(bngp)={1.41-0.63*vdd} v(bngn)={1.41-0.63*vdd} v(bpsp)={-0.32+1.11*vdd} v(bpsn)={-0.32+1.11*vdd} v(bpgp)={-1.47+1.62*vdd} v(bpgn)={-1.47+1.62*vdd}
.nodeset v(xbig.tail)=0.13 v(xbign.tail)={1.27-0.37*vdd} v(xbign.fp)=0.18 v(xbign.fn)=0.18 v(xbigp.tail)={-1.24+1.55*vdd} v(xbigp.fp)={-0.27+1.07*vdd} v(xbigp.fn)={-0.27+1.07*vdd}
.nodeset v(fp)=0.60 v(fn)=0.60 v(cmif)={-1.07+1.44*vdd} v(fnsp)={0.39-0.09*vdd} v(fnsn)={0.39-0.09*vdd} v(fngp)={1.41-0.63*vdd} v(fngn)={1.41-0.63*vdd} v(fpsp)={-0.32+1.11*vdd} v(fpsn)={-0.32+1.11*vdd} v(fpgp)={-1.47+1.62*vdd} v(fpgn)={-1.47+1.62*vdd}
.nodeset v(xbigf.tail)=0.13 v(xbigfn.tail)={1.27-0.37*vdd} v(xbigfn.fp)=0.18 v(xbigfn.fn)=0.18 v(xbigfp.tail)={-1.24+1.55*vdd} v(xbigfp.fp)={-0.27+1.07*vdd} v(xbigfp.fn)={-0.27+1.07*vdd}
.nodeset v(sp)=0.60 v(sn)=0.60 v(cmis)={-1.06+1.44*vdd} v(snsp)={0.39-0.09*vdd} v(snsn)={0.39-0.09*vdd} v(sngp)={1.41-0.63*vdd} v(sngn)={1.41-0.63*vdd} v(spsp)={-0.26+1.08*vdd} v(spsn)={-0.26+1.08*vdd}
.nodeset v(xsmall.tail)=0.13 v(xsmalln.tail)={1.27-0.37*vdd} v(xsmalln.fp)=0.18 v(xsmalln.fn)=0.18
.nodeset v(gp)=0.60 v(gn)=0.60 v(cmig)={-1.06+1.44*vdd} v(gnsp)={0.39-0.09*vdd} v(gnsn)={0.39-0.09*vdd} v(gngp)={1.41-0.63*vdd} v(gngn)={1.41-0.63*vdd} v(gpsp)={-0.26+1.08*vdd} v(gpsn)={-0.26+1.08*vdd}
.nodeset v(xsmallf.tail)=0.13 v(xsmallfn.tail)={1.27-0.37*vdd} v(xsmallfn.fp)=0.18 v(xsmallfn.fn)=0.18

.control
* figures carried from one analysis to the next
setplot const
let small_low = 0
let small_high = 0
let span = 0
let span_small = 0
let edge_low = 0
let edge_high = 0

* supply currents and DC levels at zero output
op
let ota_big_ua = @n.xbig.xmtail.nsg13_lv_nmos[ids] * 1e6
let ota_small_ua = @n.xsmall.xmtail.nsg13_lv_nmos[ids] * 1e6
let booster_n_ua = (abs(@n.xbign.xmtail.nsg13_lv_pmos[ids]) + 2 * abs(@n.xbign.xmlp.nsg13_lv_pmos[ids])) * 1e6
let booster_p_ua = (@n.xbigp.xmtail.nsg13_lv_nmos[ids] + 2 * @n.xbigp.xmlp.nsg13_lv_nmos[ids]) * 1e6
let supply_ua = -i(vvdda) * 1e6
print ota_big_ua ota_small_ua booster_n_ua booster_p_ua supply_ua
let vcmi_mv = v(vcmi) * 1e3
let tail_mv = v(xbig.tail) * 1e3
let ns_mv = v(bnsp) * 1e3
let ng_mv = v(bngp) * 1e3
let ps_mv = v(bpsp) * 1e3
let pg_mv = v(bpgp) * 1e3
let vsetn_mv = v(vsetn) * 1e3
let vsetp_mv = v(vsetp) * 1e3
let cmi_mv = v(cmib) * 1e3
print vcmi_mv tail_mv ns_mv ng_mv ps_mv pg_mv vsetn_mv vsetp_mv cmi_mv

* unity-gain frequencies, and the small-signal gain that scales the DC sweeps
ac dec 20 1 10g
let big = v(bp) - v(bn)
let small = v(sp) - v(sn)
let big_db = db(big)
let small_db = db(small)
meas ac ugf_big when big_db=0
meas ac gain_ac find big_db at=1
meas ac gain_small_ac find small_db at=1
let const.span = 4 * 0.3 / 10^(gain_ac / 20)
let const.span_small = 4 * 0.3 / 10^(gain_small_ac / 20)
meas ac ugf_small when small_db=0
let ugf_big_mhz = ugf_big / 1e6
let ugf_small_mhz = ugf_small / 1e6
print ugf_big_mhz ugf_small_mhz

* booster_n loops of both sizes
alter vdiff ac = 0
alter vdiffs ac = 0
alter vtbnp ac = 0.5
alter vtbnn ac = -0.5
alter vtsnp ac = 0.5
alter vtsnn ac = -0.5
ac dec 20 1 10g
let test_n = v(fnsp_in) - v(fnsn_in)
let test_s = v(gnsp_in) - v(gnsn_in)
let booster_n = (v(fngp) - v(fngn)) / test_n
let booster_s = (v(gngp) - v(gngn)) / test_s
let loop_n = -(v(fnsp) - v(fnsn)) / test_n
let loop_s = -(v(gnsp) - v(gnsn)) / test_s
let booster_n_db = db(booster_n)
let booster_s_db = db(booster_s)
let loop_n_db = db(loop_n)
let loop_s_db = db(loop_s)
let loop_n_deg = 180 / pi * cph(loop_n)
let loop_s_deg = 180 / pi * cph(loop_s)
meas ac booster_n_gain_db find booster_n_db at=1
meas ac booster_n_small_gain_db find booster_s_db at=1
meas ac booster_n_ugf when booster_n_db=0
meas ac booster_n_small_ugf when booster_s_db=0
meas ac loop_n_phase find loop_n_deg when loop_n_db=0 fall=1
meas ac loop_s_phase find loop_s_deg when loop_s_db=0 fall=1
let booster_n_ugf_mhz = booster_n_ugf / 1e6
let booster_n_small_ugf_mhz = booster_n_small_ugf / 1e6
let booster_n_pm_deg = 180 + loop_n_phase
let booster_n_small_pm_deg = 180 + loop_s_phase
print booster_n_ugf_mhz booster_n_small_ugf_mhz booster_n_pm_deg booster_n_small_pm_deg

* booster_p loop
alter vtbnp ac = 0
alter vtbnn ac = 0
alter vtsnp ac = 0
alter vtsnn ac = 0
alter vtbpp ac = 0.5
alter vtbpn ac = -0.5
ac dec 20 1 10g
let test_p = v(fpsp_in) - v(fpsn_in)
let booster_p = (v(fpgp) - v(fpgn)) / test_p
let loop_p = -(v(fpsp) - v(fpsn)) / test_p
let booster_p_db = db(booster_p)
let loop_p_db = db(loop_p)
let loop_p_deg = 180 / pi * cph(loop_p)
meas ac booster_p_gain_db find booster_p_db at=1
meas ac booster_p_ugf when booster_p_db=0
meas ac loop_p_phase find loop_p_deg when loop_p_db=0 fall=1
let booster_p_ugf_mhz = booster_p_ugf / 1e6
let booster_p_pm_deg = 180 + loop_p_phase
print booster_p_ugf_mhz booster_p_pm_deg

* Differential DC sweeps. The first pass of each OTA runs outwards from zero, in both
* directions, over four times the input that 0.3 V of output needs at its AC gain, which
* finds the +-0.3 V crossings as long as the gain at the ends stays within 12 dB of the
* centre's. The second pass spans those crossings.
setplot const
let stop = -span
let step = -span / 40
dc vdiff 0 $&stop $&step
let out_size = abs(v(bp) - v(bn))
meas dc edge_low find v(diff) when out_size=0.3
let const.edge_low = edge_low
setplot const
let step = span / 40
dc vdiff 0 $&span $&step
let out_size = abs(v(bp) - v(bn))
meas dc edge_high find v(diff) when out_size=0.3
let const.edge_high = edge_high
setplot const
let stop = -span_small
let step = -span_small / 40
dc vdiffs 0 $&stop $&step
let out_size = abs(v(sp) - v(sn))
meas dc small_low find v(diffs) when out_size=0.3
let const.small_low = small_low
setplot const
let step = span_small / 40
dc vdiffs 0 $&span_small $&step
let out_size = abs(v(sp) - v(sn))
meas dc small_high find v(diffs) when out_size=0.3
let const.small_high = small_high

* Gains are slopes of OUTP - OUTN against INP - INN. A slope of the wrong sign would turn the
* stage's feedback positive, so it prints as 0 dB.
setplot const
let step = (small_high - small_low) / 100
dc vdiffs $&small_low $&small_high $&step
let out_small = v(sp) - v(sn)
let gain = deriv(out_small)
meas dc gain_small find gain when out_small=0
let gain_small_db = db(max(gain_small, 1))
print gain_small_db
setplot const
let step = (edge_high - edge_low) / 200
save all @n.xbig.xmtail.nsg13_lv_nmos[vds] @n.xbig.xmtail.nsg13_lv_nmos[vdss] @n.xbig.xminp.nsg13_lv_nmos[vds] @n.xbig.xminp.nsg13_lv_nmos[vdss] @n.xbig.xminn.nsg13_lv_nmos[vds] @n.xbig.xminn.nsg13_lv_nmos[vdss] @n.xbig.xmcn1.nsg13_lv_nmos[vds] @n.xbig.xmcn1.nsg13_lv_nmos[vdss] @n.xbig.xmcn2.nsg13_lv_nmos[vds] @n.xbig.xmcn2.nsg13_lv_nmos[vdss] @n.xbig.xmcp1.nsg13_lv_pmos[vds] @n.xbig.xmcp1.nsg13_lv_pmos[vdss] @n.xbig.xmcp2.nsg13_lv_pmos[vds] @n.xbig.xmcp2.nsg13_lv_pmos[vdss] @n.xbig.xmld1.nsg13_lv_pmos[vds] @n.xbig.xmld1.nsg13_lv_pmos[vdss] @n.xbig.xmld2.nsg13_lv_pmos[vds] @n.xbig.xmld2.nsg13_lv_pmos[vdss]
dc vdiff $&edge_low $&edge_high $&step
let out = v(bp) - v(bn)
let incremental = deriv(out)
meas dc gain_zero find incremental when out=0
meas dc gain_low find incremental when out=-0.25
meas dc gain_high find incremental when out=0.25
let gain_db = db(max(gain_zero, 1))
let gain_swing_db = db(max(min(gain_low, gain_high), 1))
print gain_db
print gain_swing_db

* V_DS and V_dsat of every device at both ends of the swing, in mV, and the least margin
let vds_margin_min_mv = 1e3
foreach device tail inp inn cn1 cn2
  let vds = @n.xbig.xm{$device}.nsg13_lv_nmos[vds] * 1e3
  let vdsat = @n.xbig.xm{$device}.nsg13_lv_nmos[vdss] * 1e3
  meas dc vds_{$device}_low_mv find vds when out=-0.25
  meas dc vdsat_{$device}_low_mv find vdsat when out=-0.25
  meas dc vds_{$device}_high_mv find vds when out=0.25
  meas dc vdsat_{$device}_high_mv find vdsat when out=0.25
  let vds_margin_min_mv = min(vds_margin_min_mv, vds_{$device}_low_mv - vdsat_{$device}_low_mv)
  let vds_margin_min_mv = min(vds_margin_min_mv, vds_{$device}_high_mv - vdsat_{$device}_high_mv)
end
foreach device cp1 cp2 ld1 ld2
  let vds = abs(@n.xbig.xm{$device}.nsg13_lv_pmos[vds]) * 1e3
  let vdsat = abs(@n.xbig.xm{$device}.nsg13_lv_pmos[vdss]) * 1e3
  meas dc vds_{$device}_low_mv find vds when out=-0.25
  meas dc vdsat_{$device}_low_mv find vdsat when out=-0.25
  meas dc vds_{$device}_high_mv find vds when out=0.25
  meas dc vdsat_{$device}_high_mv find vdsat when out=0.25
  let vds_margin_min_mv = min(vds_margin_min_mv, vds_{$device}_low_mv - vdsat_{$device}_low_mv)
  let vds_margin_min_mv = min(vds_margin_min_mv, vds_{$device}_high_mv - vdsat_{$device}_high_mv)
end
print vds_margin_min_mv
.endc
.end
