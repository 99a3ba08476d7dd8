* pm: loop gain of every OTA loop in the pipeline, Middlebrook double injection
.param period=50n edge=150p
.csparam supply={vdd}
.option rshunt=1e11

* supplies, references and bias as the converter sees them
Vvdda vdda 0 {vdd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0
Vinp inp_src 0 0.6
Vinn inn_src 0 0.6
Rinp inp_src inp 100
Rinn inn_src inn 100

Xbias ibias pd vbn vbnc vbpc vbp vdda 0 bias
Xladder refp refn pd t12 t14 t15 t16 t17 t18 t20 vcm vcmi vdda 0 ladder

* phases, clocked for the settling run and held as DC levels for the AC runs
* phi1 while CLK is high (0 to 25 ns), phi2 while it is low, 1 ns non-overlap, early phases 0.5 ns
* early, DAC phases 2.5 ns late, each strobe at the fall of its sampling phase. The phi1 sources
* start high, so that the first operating point has every switch of one phase closed.
Vp1 p1 0 dc {vdd} pulse({vdd} 0 24.5n {edge} {edge} {26n-edge} {period})
Vp1b p1b 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {26n-edge} {period})
Vp1e p1e 0 dc {vdd} pulse({vdd} 0 24n {edge} {edge} {26.5n-edge} {period})
Vp1eb p1eb 0 dc 0 pulse(0 {vdd} 24n {edge} {edge} {26.5n-edge} {period})
Vp1d p1d 0 dc {vdd} pulse({vdd} 0 24.5n {edge} {edge} {28.5n-edge} {period})
Vp1db p1db 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {28.5n-edge} {period})
Vp2 p2 0 dc 0 pulse(0 {vdd} 25.5n {edge} {edge} {24n-edge} {period})
Vp2b p2b 0 dc {vdd} pulse({vdd} 0 25.5n {edge} {edge} {24n-edge} {period})
Vp2e p2e 0 dc 0 pulse(0 {vdd} 25.5n {edge} {edge} {23.5n-edge} {period})
Vp2eb p2eb 0 dc {vdd} pulse({vdd} 0 25.5n {edge} {edge} {23.5n-edge} {period})
Vp2d p2d 0 dc 0 pulse(0 {vdd} 28n {edge} {edge} {21.5n-edge} {period})
Vp2db p2db 0 dc {vdd} pulse({vdd} 0 28n {edge} {edge} {21.5n-edge} {period})
Vso so 0 dc 0 pulse(0 {vdd} 24.5n {edge} {edge} {25n-edge} {period})
Vse se 0 dc 0 pulse(0 {vdd} 49.5n {edge} {edge} {25n-edge} {period})

* stages, each loop broken by a voltage source (OUT to FB, CMO to CMI) and fed by a current
* source on the output side
Xs1 inp inn o1p o1n f1p f1n cmo1 cmi1 refp refn refp refn vcm vcmi t20 t12
+ p1 p1b p1e p1eb p2 p2b p2d p2db so vbn vbnc vbpc vbp pd dh1 dl1 vdda 0 mdac_ug
Xs2 o1p o1n o2p o2n f2p f2n cmo2 cmi2 refp refn vcm vcm vcm vcmi t18 t14
+ p2 p2b p2e p2eb p1 p1b p1d p1db se vbn vbnc vbpc vbp pd dh2 dl2 vdda 0 mdac_ug
Xs3 o2p o2n o3p o3n f3p f3n cmo3 cmi3 refp refn vcm vcmi t17 t15
+ p1 p1b p1e p1eb p2 p2b p2d p2db so vbn vbnc vbpc vbp pd dh3 dl3 vdda 0 mdac_fa
Xs4 o3p o3n o4p o4n f4p f4n cmo4 cmi4 refp refn vcm vcmi t17 t15
+ p2 p2b p2e p2eb p1 p1b p1d p1db se vbn vbnc vbpc vbp pd dh4 dl4 vdda 0 mdac_fa
Xs5 o4p o4n o5p o5n f5p f5n cmo5 cmi5 refp refn vcm vcmi t17 t15
+ p1 p1b p1e p1eb p2 p2b p2d p2db so vbn vbnc vbpc vbp pd dh5 dl5 vdda 0 mdac_fa
Xs6 o5p o5n o6p o6n f6p f6n cmo6 cmi6 refp refn vcm vcmi t17 t15
+ p2 p2b p2e p2eb p1 p1b p1d p1db se vbn vbnc vbpc vbp pd dh6 dl6 vdda 0 mdac_fa

* S6 load: the flash and one flip-around input, sampling in phi1
Xf0 o6p o6n t14 t18 so f0 f0b vdda 0 comparator
Xf1 o6p o6n t16 t16 so f1 f1b vdda 0 comparator
Xf2 o6p o6n t18 t14 so f2 f2b vdda 0 comparator
Xdummy o6p o6n vcmi p1 p1b p1e p1eb vdda 0 fa_input

.subckt fa_input INP INN VCMI PS PSB PSE PSEB VDDA VSS
XCfp sump bfp cap_cmim w=5.7u l=5.7u
XCqp sump bqp cap_cmim w=2.85u l=2.85u
XCzp sump bzp cap_cmim w=4.95u l=4.95u
XCfn sumn bfn cap_cmim w=5.7u l=5.7u
XCqn sumn bqn cap_cmim w=2.85u l=2.85u
XCzn sumn bzn cap_cmim w=4.95u l=4.95u
XSifp INP bfp PS PSB VDDA VSS tgate wn=5u wp=16u l=0.2u ngn=1 ngp=2
XSiqp INP bqp PS PSB VDDA VSS tgate wn=1.5u wp=4u l=0.2u
XSizp INP bzp PS PSB VDDA VSS tgate wn=4u wp=12u l=0.2u ngn=1 ngp=2
XSifn INN bfn PS PSB VDDA VSS tgate wn=5u wp=16u l=0.2u ngn=1 ngp=2
XSiqn INN bqn PS PSB VDDA VSS tgate wn=1.5u wp=4u l=0.2u
XSizn INN bzn PS PSB VDDA VSS tgate wn=4u wp=12u l=0.2u ngn=1 ngp=2
XStp sump VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XStn sumn VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
.ends fa_input

* loop breaks
Vb1p f1p o1p dc 0 ac 0
Vb1n f1n o1n dc 0 ac 0
Ij1p 0 o1p dc 0 ac 0
Ij1n 0 o1n dc 0 ac 0
Vc1 cmi1 cmo1 dc 0 ac 0
Ic1 0 cmo1 dc 0 ac 0
Vb2p f2p o2p dc 0 ac 0
Vb2n f2n o2n dc 0 ac 0
Ij2p 0 o2p dc 0 ac 0
Ij2n 0 o2n dc 0 ac 0
Vc2 cmi2 cmo2 dc 0 ac 0
Ic2 0 cmo2 dc 0 ac 0
Vb3p f3p o3p dc 0 ac 0
Vb3n f3n o3n dc 0 ac 0
Ij3p 0 o3p dc 0 ac 0
Ij3n 0 o3n dc 0 ac 0
Vc3 cmi3 cmo3 dc 0 ac 0
Ic3 0 cmo3 dc 0 ac 0
Vb4p f4p o4p dc 0 ac 0
Vb4n f4n o4n dc 0 ac 0
Ij4p 0 o4p dc 0 ac 0
Ij4n 0 o4n dc 0 ac 0
Vc4 cmi4 cmo4 dc 0 ac 0
Ic4 0 cmo4 dc 0 ac 0
Vb5p f5p o5p dc 0 ac 0
Vb5n f5n o5n dc 0 ac 0
Ij5p 0 o5p dc 0 ac 0
Ij5n 0 o5n dc 0 ac 0
Vc5 cmi5 cmo5 dc 0 ac 0
Ic5 0 cmo5 dc 0 ac 0
Vb6p f6p o6p dc 0 ac 0
Vb6n f6n o6n dc 0 ac 0
Ij6p 0 o6p dc 0 ac 0
Ij6n 0 o6n dc 0 ac 0
Vc6 cmi6 cmo6 dc 0 ac 0
Ic6 0 cmo6 dc 0 ac 0

* DC holds on the CMFB control nodes, which have no DC path of their own.
* A 1 GH choke is a short for the operating point and open from 1 kHz up. It starts the
* settling run with every control node at VBP and is then moved to the settled level.
Lh1 cmo1 h1 1g
Vh1 h1 vbp dc 0
Lh2 cmo2 h2 1g
Vh2 h2 vbp dc 0
Lh3 cmo3 h3 1g
Vh3 h3 vbp dc 0
Lh4 cmo4 h4 1g
Vh4 h4 vbp dc 0
Lh5 cmo5 h5 1g
Vh5 h5 vbp dc 0
Lh6 cmo6 h6 1g
Vh6 h6 vbp dc 0

* Decisions are held at D = 0 (DH low, DL high) through chokes as well, because the latches
* have no preferred state in an operating point. A zero input gives the same decisions in the
* settling run, so the chokes carry no current there.
Ldh1 dh1 0 1g
Ldl1 dl1 vdda 1g
Ldh2 dh2 0 1g
Ldl2 dl2 vdda 1g
Ldh3 dh3 0 1g
Ldl3 dl3 vdda 1g
Ldh4 dh4 0 1g
Ldl4 dl4 vdda 1g
Ldh5 dh5 0 1g
Ldl5 dl5 vdda 1g
Ldh6 dh6 0 1g
Ldl6 dl6 vdda 1g

* floating nodes of the amplifying stages, for the AC operating points
.nodeset v(xs1.sump)=0.6 v(xs1.sumn)=0.6
.nodeset v(xs2.sump)=0.6 v(xs2.sumn)=0.6
.nodeset v(xs3.sump)=0.6 v(xs3.sumn)=0.6
.nodeset v(xs4.sump)=0.6 v(xs4.sumn)=0.6
.nodeset v(xs5.sump)=0.6 v(xs5.sumn)=0.6
.nodeset v(xs6.sump)=0.6 v(xs6.sumn)=0.6
.nodeset v(xs1.b1ap)=0.6 v(xs1.b1an)=0.6 v(xs1.b1bp)=0.6 v(xs1.b1bn)=0.6
.nodeset v(xs2.b1ap)=0.6 v(xs2.b1an)=0.6 v(xs2.b1bp)=0.6 v(xs2.b1bn)=0.6
.nodeset v(xs3.bqp)=0.6 v(xs3.bqn)=0.6 v(xs3.bzp)=0.6 v(xs3.bzn)=0.6
.nodeset v(xs4.bqp)=0.6 v(xs4.bqn)=0.6 v(xs4.bzp)=0.6 v(xs4.bzn)=0.6
.nodeset v(xs5.bqp)=0.6 v(xs5.bqn)=0.6 v(xs5.bzp)=0.6 v(xs5.bzn)=0.6
.nodeset v(xs6.bqp)=0.6 v(xs6.bqn)=0.6 v(xs6.bzp)=0.6 v(xs6.bzn)=0.6

* start of the settling run: summing nodes and switched plates at mid-rail
.ic v(xs1.sump)=0.6 v(xs1.sumn)=0.6 v(xs2.sump)=0.6 v(xs2.sumn)=0.6 v(xs3.sump)=0.6 v(xs3.sumn)=0.6
.ic v(xs4.sump)=0.6 v(xs4.sumn)=0.6 v(xs5.sump)=0.6 v(xs5.sumn)=0.6 v(xs6.sump)=0.6 v(xs6.sumn)=0.6
.ic v(xs2.b1ap)=0.6 v(xs2.b1an)=0.6 v(xs2.b1bp)=0.6 v(xs2.b1bn)=0.6
.ic v(xs4.bqp)=0.6 v(xs4.bqn)=0.6 v(xs4.bzp)=0.6 v(xs4.bzn)=0.6
.ic v(xs6.bqp)=0.6 v(xs6.bqn)=0.6 v(xs6.bzp)=0.6 v(xs6.bzn)=0.6

.control
set wr_singlescale
set wr_vecnames

setplot const
let target = 0
let hold = 0
let hold_last = 0
let low = 0
let high = 0
let error_last = 0
let error_now = 0
let step_count = 0
let target1 = 0
let start1 = 0
let target2 = 0
let start2 = 0
let target3 = 0
let start3 = 0
let target4 = 0
let start4 = 0
let target5 = 0
let start5 = 0
let target6 = 0
let start6 = 0

* settling run: 6 clocks with a zero input, so that every decision is D = 0
save v(vbp) v(cmo1) v(cmo2) v(cmo3) v(cmo4) v(cmo5) v(cmo6) v(o1p) v(o1n) v(o2p) v(o2n)
+ v(o3p) v(o3n) v(o4p) v(o4n) v(o5p) v(o5n) v(o6p) v(o6n)
tran 1n 300n

* settled levels at the end of each stage's amplification phase
foreach stage 1 2 3 4 5 6
  let out_cm = (v(o{$stage}p) + v(o{$stage}n)) / 2
  let control = v(cmo{$stage}) - v(vbp)
  if $stage = 1 or $stage = 3 or $stage = 5
    meas tran out_cm_s{$stage} find out_cm at=299n
    meas tran control_s{$stage} find control at=299n
  else
    meas tran out_cm_s{$stage} find out_cm at=274n
    meas tran control_s{$stage} find control at=274n
  end
  let const.target{$stage} = out_cm_s{$stage}
  let const.start{$stage} = control_s{$stage}
end
alter vso dc = 0
alter vse dc = 0
delete all

foreach stage 1 2 3 4 5 6
  * Odd stages amplify in phi2 while the even ones sample from them, and the reverse.
  * The summing nodes of the amplifying stages have no DC path, so their top-plate PMOS
  * gate is held at 0.4 V instead of VDDA. Its subthreshold leakage keeps the summing node at
  * VCMI against the 1e11 ohm node shunts that the operating point needs, and is small
  * against the summing node's admittance above a few hundred kHz.
  if $stage = 1 or $stage = 3 or $stage = 5
    alter vp1 dc = 0
    alter vp1b dc = $&supply
    alter vp1e dc = 0
    alter vp1eb dc = 0.4
    alter vp1d dc = 0
    alter vp1db dc = $&supply
    alter vp2 dc = $&supply
    alter vp2b dc = 0
    alter vp2e dc = $&supply
    alter vp2eb dc = 0
    alter vp2d dc = $&supply
    alter vp2db dc = 0
  else
    alter vp1 dc = $&supply
    alter vp1b dc = 0
    alter vp1e dc = $&supply
    alter vp1eb dc = 0
    alter vp1d dc = $&supply
    alter vp1db dc = 0
    alter vp2 dc = 0
    alter vp2b dc = $&supply
    alter vp2e dc = 0
    alter vp2eb dc = 0.4
    alter vp2d dc = 0
    alter vp2db dc = $&supply
  end

  * Move the control-node hold until the operating point has the settled output common mode.
  * The open common-mode loop has a gain of a few hundred and saturates, so the hold is first
  * bracketed by bisection (a higher hold lowers the outputs) and then refined by secant steps.
  let const.target = const.target{$stage}
  let const.low = const.start{$stage} - 0.2
  let const.high = const.start{$stage} + 0.2
  let const.step_count = 0
  while const.step_count < 12
    let const.hold = (const.low + const.high) / 2
    alter vh{$stage} dc = $&const.hold
    op
    let const.error_now = (v(o{$stage}p) + v(o{$stage}n)) / 2 - const.target
    if const.error_now > 0
      let const.low = const.hold
    else
      let const.high = const.hold
    end
    let const.step_count = const.step_count + 1
  end
  let const.hold_last = const.hold
  let const.error_last = const.error_now
  let const.hold = (const.low + const.high) / 2
  while const.step_count < 16
    alter vh{$stage} dc = $&const.hold
    op
    let const.error_now = (v(o{$stage}p) + v(o{$stage}n)) / 2 - const.target
    if abs(const.error_now) < 1m
      break
    end
    let slope = (const.error_now - const.error_last) / (const.hold - const.hold_last)
    let const.hold_last = const.hold
    let const.error_last = const.error_now
    let const.hold = const.hold - const.error_now / slope
    let const.step_count = const.step_count + 1
  end
  echo "stage $stage: output common mode" $&const.target "error" $&const.error_now "after" $&const.step_count "steps"

  * differential loop, voltage then current injection
  alter @vb{$stage}p[acmag] = 0.5
  alter @vb{$stage}n[acmag] = 0.5
  alter @vb{$stage}n[acphase] = 180
  ac dec 20 1k 10g
  let tv = -(v(o{$stage}p) - v(o{$stage}n)) / (v(f{$stage}p) - v(f{$stage}n))
  set voltage_plot = "$curplot"
  alter @vb{$stage}p[acmag] = 0
  alter @vb{$stage}n[acmag] = 0
  alter @ij{$stage}p[acmag] = 0.5
  alter @ij{$stage}n[acmag] = 0.5
  alter @ij{$stage}n[acphase] = 180
  ac dec 20 1k 10g
  let iy = -(i(vb{$stage}p) - i(vb{$stage}n))
  let ti = 1 / iy - 1
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata pm_s{$stage}_dm.txt loop_re loop_im
  alter @ij{$stage}p[acmag] = 0
  alter @ij{$stage}n[acmag] = 0

  * common-mode loop
  alter @vc{$stage}[acmag] = 1
  ac dec 20 1k 10g
  let tv = -v(cmo{$stage}) / v(cmi{$stage})
  set voltage_plot = "$curplot"
  alter @vc{$stage}[acmag] = 0
  alter @ic{$stage}[acmag] = 1
  ac dec 20 1k 10g
  let iy = -i(vc{$stage})
  let ti = 1 / iy - 1
  let tv = {$voltage_plot}.tv
  let loop = (tv * ti - 1) / (tv + ti + 2)
  let loop_re = real(loop)
  let loop_im = imag(loop)
  wrdata pm_s{$stage}_cm.txt loop_re loop_im
  alter @ic{$stage}[acmag] = 0
end
.endc
.end
