* ladder: tap accuracy, current, PD leakage, wake-up settling and comparator kickback
Vdd vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Vpd pd_src 0 pwl(0 {vdd} 10n {vdd} 10.2n 0)
Rpd pd_src pd 50

Xdut refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* estimated top-level routing, Metal2 at 0.1 fF/um (area and fringe to substrate plus one
* neighbour at minimum spacing, from the kit's Magic extraction rules)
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

* kickback: a second ladder with the eight comparators of stages 3 to 6 on T17 and T15
* Xk1 is bisected against Xideal, which sees ideal threshold sources; the others hold 120 mV.
Vkdd vddk 0 {vdd}
Vkrefp krefp_src 0 0.85
Vkrefn krefn_src 0 0.35
Rkrefp krefp_src krefp 10
Rkrefn krefn_src krefn 10
Vkpd kpd 0 0
Xkick krefp krefn kpd k12 k14 k15 k16 k17 k18 k20 kvcm vddk 0 ladder
Vstrobe strobe_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
Rstrobe strobe_src strobe 50
Vhigh high 0 0.66
Vlow low 0 0.54
Vtrialp trialp 0 0.6
Vtrialn trialn 0 0.6
Xk1 trialp trialn k17 k15 strobe kq1 kqb1 vddk 0 comparator
Xk2 high low k15 k17 strobe kq2 kqb2 vddk 0 comparator
Xk3 low high k17 k15 strobe kq3 kqb3 vddk 0 comparator
Xk4 low high k15 k17 strobe kq4 kqb4 vddk 0 comparator
Xk5 high low k17 k15 strobe kq5 kqb5 vddk 0 comparator
Xk6 high low k15 k17 strobe kq6 kqb6 vddk 0 comparator
Xk7 low high k17 k15 strobe kq7 kqb7 vddk 0 comparator
Xk8 low high k15 k17 strobe kq8 kqb8 vddk 0 comparator
Videalp idealp 0 0.6
Videaln idealn 0 0.6
Vthp thp 0 0.615625
Vthn thn 0 0.584375
Xideal idealp idealn thp thn strobe iq iqb vddk 0 comparator

.control
save v(kq1) v(kqb1) v(iq) v(iqb) v(refp) v(refn) v(t12) v(t14) v(t15) v(t16) v(t17) v(t18) v(t20) v(vcm) i(vrefp) i(vrefn) i(vdd)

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

* kickback: trip points over 0 to 60 mV, 0.06 mV resolution, one strobe a trial
set ladder_low = 0
set ladder_high = 60e-3
set ideal_low = 0
set ideal_high = 60e-3
repeat 10
  let trial = ($ladder_low + $ladder_high)/2
  let plus = 0.6 + trial/2
  let minus = 0.6 - trial/2
  alter vtrialp dc = $&plus
  alter vtrialn dc = $&minus
  let trial = ($ideal_low + $ideal_high)/2
  let plus = 0.6 + trial/2
  let minus = 0.6 - trial/2
  alter videalp dc = $&plus
  alter videaln dc = $&minus
  tran 20p 10n
  let last = length(v(kq1)) - 1
  let trial = ($ladder_low + $ladder_high)/2
  if v(kq1)[last] > v(kqb1)[last]
    set ladder_high = "$&trial"
  else
    set ladder_low = "$&trial"
  end
  let trial = ($ideal_low + $ideal_high)/2
  if v(iq)[last] > v(iqb)[last]
    set ideal_high = "$&trial"
  else
    set ideal_low = "$&trial"
  end
  destroy all
end
let trip_ladder_mv = 1e3*($ladder_low + $ladder_high)/2
let trip_ideal_mv = 1e3*($ideal_low + $ideal_high)/2
let kick_error_mv = trip_ideal_mv - trip_ladder_mv
echo "trip_ladder_mv = $&trip_ladder_mv"
echo "trip_ideal_mv = $&trip_ideal_mv"
echo "kick_error_mv = $&kick_error_mv"
.endc
.end
