* residue: stage 1 and 2 with clockgen, bias and ladder, 12-level staircase
.param period=50n
.csparam period={period}

* supplies and references
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* Each level is held from 5 ns after one CLK fall to 5 ns after the next, so that S1 tracks it
* through a whole phi1 and its comparators decide before it moves. The first one also stands
* through six clocks of lead-in, in which the CMFB settles from its preset.
* Levels: -500 -375 -250 -135 -115 -40 40 115 135 250 375 500 mV.
Vinp inp_src 0 pwl(0n 0.3500 305n 0.3500 306n 0.4125 355n 0.4125 356n 0.4750 405n 0.4750 406n 0.5325 455n 0.5325
+ 456n 0.5425 505n 0.5425 506n 0.5800 555n 0.5800 556n 0.6200 605n 0.6200 606n 0.6575 655n 0.6575
+ 656n 0.6675 705n 0.6675 706n 0.7250 755n 0.7250 756n 0.7875 805n 0.7875 806n 0.8500)
Vinn inn_src 0 pwl(0n 0.8500 305n 0.8500 306n 0.7875 355n 0.7875 356n 0.7250 405n 0.7250 406n 0.6675 455n 0.6675
+ 456n 0.6575 505n 0.6575 506n 0.6200 555n 0.6200 556n 0.5800 605n 0.5800 606n 0.5425 655n 0.5425
+ 656n 0.5325 705n 0.5325 706n 0.4750 755n 0.4750 756n 0.4125 805n 0.4125 806n 0.3500)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd 0 0

* clocks, bias, references as in cocado_core
Xclk clk pd p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db so se clkd vdda 0 clockgen
Xbias ibias pd vbn vbnc vbpc vbp vdda 0 bias
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vcmi vdda 0 ladder

* S1, S2 as its load, and one flip-around stage input as the load of S2
Xs1 inp inn o1p o1n o1p o1n cm1 cm1 refp refn refp refn vcm vcmi t20 t12
+ p1 p1b p1e p1eb p2 p2b p2d p2db so vbn vbnc vbpc vbp pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n o2p o2n cm2 cm2 refp refn vcm vcm vcm vcmi t18 t14
+ p2 p2b p2e p2eb p1 p1b p1d p1db se vbn vbnc vbpc vbp pd dh2 dl2 vdda 0 mdac_ug
Xdummy o2p o2n vcmi p1 p1b p1e p1eb vdda 0 fa_dummy

* presets
* The run starts from these levels (uic) instead of an operating point, which converged only by
* ngspice's transient fallback and could leave latches metastable. Every other node starts at
* zero. The bias, ladder and clocks come up within the first clock, and the outputs' common
* mode is within 5 mV of its settled level by the end of the lead-in at every corner.

* CMFB capacitors, control nodes and stage outputs at their nominal levels
.ic v(cm1)=0.64 v(xs1.xf.tp)=0.64 v(xs1.xf.tn)=0.64
+ v(xs1.xf.bp)=0.6 v(xs1.xf.bn)=0.6 v(o1p)=0.6 v(o1n)=0.6
.ic v(cm2)=0.64 v(xs2.xf.tp)=0.64 v(xs2.xf.tn)=0.64
+ v(xs2.xf.bp)=0.6 v(xs2.xf.bn)=0.6 v(o2p)=0.6 v(o2n)=0.6

* summing nodes at VCMI
.ic v(xs1.sump)=0.63 v(xs1.sumn)=0.63 v(xs2.sump)=0.63 v(xs2.sumn)=0.63
+ v(xdummy.tp)=0.63 v(xdummy.tn)=0.63

* comparators in reset with D = -1 held, which the first level gives
.ic v(dh1)=0 v(xs1.dhb)={vdd} v(dl1)=0 v(xs1.dlb)={vdd}
+ v(dh2)=0 v(xs2.dhb)={vdd} v(dl2)=0 v(xs2.dlb)={vdd}
.ic v(xs1.xch.outx)={vdd} v(xs1.xch.outy)={vdd} v(xs1.xch.x)={vdd} v(xs1.xch.y)={vdd}
+ v(xs1.xcl.outx)={vdd} v(xs1.xcl.outy)={vdd} v(xs1.xcl.x)={vdd} v(xs1.xcl.y)={vdd}
+ v(xs2.xch.outx)={vdd} v(xs2.xch.outy)={vdd} v(xs2.xch.x)={vdd} v(xs2.xch.y)={vdd}
+ v(xs2.xcl.outx)={vdd} v(xs2.xcl.outy)={vdd} v(xs2.xcl.x)={vdd} v(xs2.xcl.y)={vdd}

.control
save v(p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(o1p) v(o1n) v(dh1) v(dl1)
+ v(xs1.sump) v(xs1.sumn)
let tstop = 18*period
tran 0.5n $&tstop uic

* raw time points, so that the script reads the residue just before the switches kick it
let sump = v(xs1.sump)
let sumn = v(xs1.sumn)
set wr_singlescale
set wr_vecnames
wrdata residue_pins.txt v(p1e) v(p2e) v(inp) v(inn) v(refp) v(refn) v(o1p) v(o1n) v(dh1) v(dl1)
+ sump sumn
.endc
.end
