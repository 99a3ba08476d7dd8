* ladder_kick: comparator threshold with the kickback of eight comparators on the ladder taps
* the ladder with the eight comparators of stages 3 to 6 on T17 and T15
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
save v(kq1) v(kqb1) v(iq) v(iqb)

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
