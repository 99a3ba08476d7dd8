* comparator: dual-pair StrongARM with NAND SR latch
.subckt comparator INP INN REFP REFN STROBE Q QB VDDA VSS

* tails
* Small tails keep the pairs near weak inversion, so they have gain before the latch fires.
* Each pair has its own tail, because the strobe kicks the ladder taps down by tens of mV and a
* shared tail would then steer current from the threshold pair to the input pair.
XMtail tail STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMtailr tailr STROBE VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* input and threshold pairs
* Both pairs add to the input offset, 2 x 3.9 mV / sqrt(9.6 um2) = 2.5 mV.
* The long devices also sit at a low threshold, which helps at 1.08 V.
XMinp x INP tail VSS sg13_lv_nmos w=8u l=1.2u ng=2
XMrefn x REFN tailr VSS sg13_lv_nmos w=8u l=1.2u ng=2
XMinn y INN tail VSS sg13_lv_nmos w=8u l=1.2u ng=2
XMrefp y REFP tailr VSS sg13_lv_nmos w=8u l=1.2u ng=2

* cross-coupled latch
XMnx outx outy x VSS sg13_lv_nmos w=6u l=0.4u ng=2
XMny outy outx y VSS sg13_lv_nmos w=6u l=0.4u ng=2
XMpx outx outy VDDA VDDA sg13_lv_pmos w=3u l=0.3u ng=1
XMpy outy outx VDDA VDDA sg13_lv_pmos w=3u l=0.3u ng=1

* reset
XMrx x STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMry y STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMrox outx STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMroy outy STROBE VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1

* SR latch, set by outx falling
* The StrongARM outputs drive the bottom NMOS of each NAND, whose drain sits at ground through
* the whole reset. Driving the top device instead loads outx and outy by the held state and gave
* 15 mV of hysteresis.
XMsp1 Q outx VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMsp2 Q QB VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMsn1 Q QB sq VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMsn2 sq outx VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMrp1 QB outy VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMrp2 QB Q VDDA VDDA sg13_lv_pmos w=1u l=0.13u ng=1
XMrn1 QB Q rq VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMrn2 rq outy VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
.ends comparator
