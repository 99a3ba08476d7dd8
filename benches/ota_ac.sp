* ota_ac: open-loop gain, unity-gain frequency and output swing of both OTA sizes
Vvdda vdda 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0
Xbias ibias pd vbn vbnc vbpc vbp vdda 0 bias

.csparam supply={vdd}

* inputs at VCMI (ladder tap 16, 0.6 V), differential drive
Vinp inp 0 dc 0.6 ac 0.5
Vinn inn 0 dc 0.6 ac 0.5 180
Vcmi_big cmi_big 0 dc 0.6
Vcmi_small cmi_small 0 dc 0.6

* loads: next stage, own feedback network and CMFB sensing capacitor, per side
Xbig inp inn bp bn cmi_big vbn vbnc vbpc vdda 0 ota size=1
XClbp bp 0 cap_cmim w=15.6u l=15.6u
XClbn bn 0 cap_cmim w=15.6u l=15.6u
Xsmall inp inn sp sn cmi_small vbn vbnc vbpc vdda 0 ota size=0.5
XClsp sp 0 cap_cmim w=12.3u l=12.3u
XClsn sn 0 cap_cmim w=12.3u l=12.3u

.control
* Find the load gate voltage that puts each output common mode at 0.6 V, by bisection.
* A higher gate voltage weakens the loads and lowers the outputs.
setplot const
let low_big = 0
let high_big = supply
let low_small = 0
let high_small = supply
let mid_big = 0
let mid_small = 0
let step = 0
while const.step < 30
  let const.mid_big = (const.low_big + const.high_big) / 2
  let const.mid_small = (const.low_small + const.high_small) / 2
  alter vcmi_big dc = $&const.mid_big
  alter vcmi_small dc = $&const.mid_small
  op
  if (v(bp) + v(bn)) / 2 > 0.6
    let const.low_big = const.mid_big
  else
    let const.high_big = const.mid_big
  end
  if (v(sp) + v(sn)) / 2 > 0.6
    let const.low_small = const.mid_small
  else
    let const.high_small = const.mid_small
  end
  let const.step = const.step + 1
end

* supply currents at the balanced point
let ota_big_ua = @n.xbig.xmtail.nsg13_lv_nmos[ids] * 1e6
let ota_small_ua = @n.xsmall.xmtail.nsg13_lv_nmos[ids] * 1e6
let bias_ua = -i(vvdda) * 1e6 - ota_big_ua - ota_small_ua
print ota_big_ua ota_small_ua bias_ua

ac dec 20 1k 10g
let big_db = db(v(bp) - v(bn))
let small_db = db(v(sp) - v(sn))
let big_phase = 180 / pi * cph(v(bp) - v(bn))
let small_phase = 180 / pi * cph(v(sp) - v(sn))
meas ac gain_big_db find big_db at=10k
meas ac gain_small_db find small_db at=10k
meas ac ugf_big when big_db=0
meas ac ugf_small when small_db=0
meas ac phase_big find big_phase when big_db=0
meas ac phase_small find small_phase when small_db=0
let ugf_big_mhz = ugf_big / 1e6
let ugf_small_mhz = ugf_small / 1e6
print ugf_big_mhz ugf_small_mhz

* swing: differential output range over which the incremental gain stays above half its peak
dc vinp 0.5 0.7 0.0005
let out_big = v(bp) - v(bn)
let out_small = v(sp) - v(sn)
let gain_big = abs(deriv(out_big))
let gain_small = abs(deriv(out_small))
let half_big = vecmax(gain_big) / 2
let half_small = vecmax(gain_small) / 2
meas dc swing_big_low_v find out_big when gain_big=half_big cross=1
meas dc swing_big_high_v find out_big when gain_big=half_big cross=last
meas dc swing_small_low_v find out_small when gain_small=half_small cross=1
meas dc swing_small_high_v find out_small when gain_small=half_small cross=last
.endc
.end
