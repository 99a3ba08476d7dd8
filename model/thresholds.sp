* model thresholds: comparator trip points on the ladder taps, each input a slow ramp up and down
.include @HEADER@
.include @NETLIST@

* supplies and references
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Vpd pd_src 0 0
Rpd pd_src pd 50
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vdda 0 ladder

* strobes: SO and FS while CLK is low, SE while it is high, each through 50 ohm
Vso so_src 0 pulse(0 {vdd} @ODD@ 200p 200p @WIDTH@ @PERIOD@)
Rso so_src so 50
Vfs fs_src 0 pulse(0 {vdd} @ODD@ 200p 200p @WIDTH@ @PERIOD@)
Rfs fs_src fs 50
Vse se_src 0 pulse(0 {vdd} @EVEN@ 200p 200p @WIDTH@ @PERIOD@)
Rse se_src se 50

* comparators under test, on the taps and strobes that they have in cocado_core
* In cocado_core the flash sits on S6's output, which its own strobe kicks by about 150 mV of
* common mode and 15 % of the signal. In the tt core run F2 stayed low at 69.2 mV, above the
* 63 mV that this deck gives it, so the flash trip points here are those of a quiet input.
@RAMPS@
Xs1h in1p in1n t20 t12 so q1 q1b vdda 0 comparator
Xs1l in2p in2n t12 t20 so q2 q2b vdda 0 comparator
Xs2h in3p in3n t18 t14 se q3 q3b vdda 0 comparator
Xs2l in4p in4n t14 t18 se q4 q4b vdda 0 comparator
Xs3h in5p in5n t17 t15 so q5 q5b vdda 0 comparator
Xs3l in6p in6n t15 t17 so q6 q6b vdda 0 comparator
Xf0 in7p in7n t14 t18 fs q7 q7b vdda 0 comparator
Xf1 in8p in8n t16 t16 fs q8 q8b vdda 0 comparator
Xf2 in9p in9n t18 t14 fs q9 q9b vdda 0 comparator

* the other comparators on T15 and T17 (stages 4 to 6), which kick the taps at every strobe
Vhigh high_src 0 0.66
Vlow low_src 0 0.54
Rhigh high_src high 100
Rlow low_src low 100
Xs4h high low t17 t15 se k4h k4hb vdda 0 comparator
Xs4l low high t15 t17 se k4l k4lb vdda 0 comparator
Xs5h low high t17 t15 so k5h k5hb vdda 0 comparator
Xs5l high low t15 t17 so k5l k5lb vdda 0 comparator
Xs6h high low t17 t15 se k6h k6hb vdda 0 comparator
Xs6l low high t15 t17 se k6l k6lb vdda 0 comparator

* gating logic on each latch output, as in the offset bench
@LOADS@

.control
save v(so) v(se) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
* A decision needs no more than reltol = 1e-3, which cut the CPU of a strobe to a third.
option reltol=1e-3
tran 1n @STOP@
set wr_singlescale
set wr_vecnames
wrdata threshold_pins.txt v(so) v(se) v(q1) v(q2) v(q3) v(q4) v(q5) v(q6) v(q7) v(q8) v(q9)
.endc
.end
