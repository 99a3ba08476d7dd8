* ladder: tap accuracy, current, PD leakage and wake-up settling of the ladder alone
Vdd vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Rpd pd_src pd 50

Xdut refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* estimated top-level routing, Metal2 at 0.1 fF/um, as in cocado_core; 60 and 10 fF
* taps along the pipeline: T15 and T17 to stages 3 to 6, T14 and T18 to stage 2 and the
* flash, VCM to every stage (600 um), T12 and T20 to stage 1, T16 to the flash (100 um)
XCrt15 t15 0 cap_cmim w=6.27u l=6.27u
XCrt17 t17 0 cap_cmim w=6.27u l=6.27u
XCrt14 t14 0 cap_cmim w=6.27u l=6.27u
XCrt18 t18 0 cap_cmim w=6.27u l=6.27u
XCrvcm vcm 0 cap_cmim w=6.27u l=6.27u
XCrt12 t12 0 cap_cmim w=2.53u l=2.53u
XCrt20 t20 0 cap_cmim w=2.53u l=2.53u
XCrt16 t16 0 cap_cmim w=2.53u l=2.53u

.control
save v(refp) v(refn) v(t12) v(t14) v(t15) v(t16) v(t17) v(t18) v(t20) v(vcm) i(vrefp) i(vrefn) i(vdd)

* PD leakage, every source
op
let pd_ref_na = 1e9*abs(i(vrefp))
let pd_vdda_na = -1e9*i(vdd)
echo "pd_ref_na = $&pd_ref_na"
echo "pd_vdda_na = $&pd_vdda_na"

* wake-up from PD, then the settled taps
tran 100p 300n
let last = length(v(vcm)) - 1
let span = v(refp)[last] - v(refn)[last]
let ladder_ua = -1e6*i(vrefp)[last]
echo "ladder_ua = $&ladder_ua"
let error12 = v(t12)[last] - v(refn)[last] - span*12/32
let error14 = v(t14)[last] - v(refn)[last] - span*14/32
let error15 = v(t15)[last] - v(refn)[last] - span*15/32
let error16 = v(t16)[last] - v(refn)[last] - span*16/32
let error17 = v(t17)[last] - v(refn)[last] - span*17/32
let error18 = v(t18)[last] - v(refn)[last] - span*18/32
let error20 = v(t20)[last] - v(refn)[last] - span*20/32
let errors = vector(7)
let errors[0] = abs(error12)
let errors[1] = abs(error14)
let errors[2] = abs(error15)
let errors[3] = abs(error16)
let errors[4] = abs(error17)
let errors[5] = abs(error18)
let errors[6] = abs(error20)
let tap_error_mv = 1e3*vecmax(errors)
echo "tap_error_mv = $&tap_error_mv"
let threshold_s1_mv = 1e3*(v(t20)[last] - v(t12)[last])
let threshold_s3_mv = 1e3*(v(t17)[last] - v(t15)[last])
echo "threshold_s1_mv = $&threshold_s1_mv"
echo "threshold_s3_mv = $&threshold_s3_mv"
let vcm_mv = 1e3*v(vcm)[last]
echo "vcm_mv = $&vcm_mv"

* wake-up: the last time VCM or T12 is more than 1 mV from its settled value
let vcm_off = abs(v(vcm) - v(vcm)[last])
let t12_off = abs(v(t12) - v(t12)[last])
meas tran wake_vcm when vcm_off=1m fall=last
meas tran wake_t12 when t12_off=1m fall=last
let wake_ns = 1e9*wake_vcm - 10
if 1e9*wake_t12 - 10 > wake_ns
  let wake_ns = 1e9*wake_t12 - 10
end
echo "wake_ns = $&wake_ns"

.endc
.end
