* wake start: every stage's CMFB capacitors and control node discharged, for benches that wake
* Cocado from PD. The wake and sndr_wake benches include it.
* CMFB discharged: capacitors and control nodes at zero. The run starts with uic, so every
* other node (bias lines, VCMI, booster and cascode nodes) starts at 0 V too.
.ic v(xadc.xcore.cm1)=0 v(xadc.xcore.xs1.xf_tp)=0 v(xadc.xcore.xs1.xf_tn)=0
+ v(xadc.xcore.xs1.xf_bp)=0 v(xadc.xcore.xs1.xf_bn)=0 v(xadc.xcore.o1p)=0 v(xadc.xcore.o1n)=0
.ic v(xadc.xcore.cm2)=0 v(xadc.xcore.xs2.xf_tp)=0 v(xadc.xcore.xs2.xf_tn)=0
+ v(xadc.xcore.xs2.xf_bp)=0 v(xadc.xcore.xs2.xf_bn)=0 v(xadc.xcore.o2p)=0 v(xadc.xcore.o2n)=0
.ic v(xadc.xcore.cm3)=0 v(xadc.xcore.xs3.xf.tp)=0 v(xadc.xcore.xs3.xf.tn)=0
+ v(xadc.xcore.xs3.xf.bp)=0 v(xadc.xcore.xs3.xf.bn)=0 v(xadc.xcore.o3p)=0 v(xadc.xcore.o3n)=0
.ic v(xadc.xcore.cm4)=0 v(xadc.xcore.xs4.xf.tp)=0 v(xadc.xcore.xs4.xf.tn)=0
+ v(xadc.xcore.xs4.xf.bp)=0 v(xadc.xcore.xs4.xf.bn)=0 v(xadc.xcore.o4p)=0 v(xadc.xcore.o4n)=0
.ic v(xadc.xcore.cm5)=0 v(xadc.xcore.xs5.xf.tp)=0 v(xadc.xcore.xs5.xf.tn)=0
+ v(xadc.xcore.xs5.xf.bp)=0 v(xadc.xcore.xs5.xf.bn)=0 v(xadc.xcore.o5p)=0 v(xadc.xcore.o5n)=0
.ic v(xadc.xcore.cm6)=0 v(xadc.xcore.xs6.xf.tp)=0 v(xadc.xcore.xs6.xf.tn)=0
+ v(xadc.xcore.xs6.xf.bp)=0 v(xadc.xcore.xs6.xf.bn)=0 v(xadc.xcore.o6p)=0 v(xadc.xcore.o6n)=0
* end of CMFB discharge
