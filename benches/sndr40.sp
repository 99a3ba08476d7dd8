* sndr40: Cocado, -1 dBFS coherent sine, 13 cycles in 64 samples, 40 MS/s
.param period=25n
.param fin={13/64/period}
.param amplitude={0.25*10**(-1/20)}
.csparam period={period}
.csparam vdd_level={vdd}
.csparam vddd_level={vddd}

.include cells/cocado_core.spice
.include cells/cocado.spice
.model cocado_logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/cocado_logic.vvp"] delay=0.5n

* supplies and references
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* input, clock and PD
Vinp inp_src 0 sin(0.6 {amplitude} {fin})
Vinn inn_src 0 sin(0.6 {-amplitude} {fin})
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

Xadc inp inn refp refn ibias clk pd d0 d1 d2 d3 d4 d5 d6 d7 valid vdda vddd 0 cocado

* CMFB preset: capacitors, control nodes and stage outputs at their nominal levels
.ic v(xadc.xcore.cm1)=0.64 v(xadc.xcore.xs1.xf.tp)=0.64 v(xadc.xcore.xs1.xf.tn)=0.64
+ v(xadc.xcore.xs1.xf.bp)=0.6 v(xadc.xcore.xs1.xf.bn)=0.6 v(xadc.xcore.o1p)=0.6 v(xadc.xcore.o1n)=0.6
.ic v(xadc.xcore.cm2)=0.64 v(xadc.xcore.xs2.xf.tp)=0.64 v(xadc.xcore.xs2.xf.tn)=0.64
+ v(xadc.xcore.xs2.xf.bp)=0.6 v(xadc.xcore.xs2.xf.bn)=0.6 v(xadc.xcore.o2p)=0.6 v(xadc.xcore.o2n)=0.6
.ic v(xadc.xcore.cm3)=0.64 v(xadc.xcore.xs3.xf.tp)=0.64 v(xadc.xcore.xs3.xf.tn)=0.64
+ v(xadc.xcore.xs3.xf.bp)=0.6 v(xadc.xcore.xs3.xf.bn)=0.6 v(xadc.xcore.o3p)=0.6 v(xadc.xcore.o3n)=0.6
.ic v(xadc.xcore.cm4)=0.64 v(xadc.xcore.xs4.xf.tp)=0.64 v(xadc.xcore.xs4.xf.tn)=0.64
+ v(xadc.xcore.xs4.xf.bp)=0.6 v(xadc.xcore.xs4.xf.bn)=0.6 v(xadc.xcore.o4p)=0.6 v(xadc.xcore.o4n)=0.6
.ic v(xadc.xcore.cm5)=0.64 v(xadc.xcore.xs5.xf.tp)=0.64 v(xadc.xcore.xs5.xf.tn)=0.64
+ v(xadc.xcore.xs5.xf.bp)=0.6 v(xadc.xcore.xs5.xf.bn)=0.6 v(xadc.xcore.o5p)=0.6 v(xadc.xcore.o5n)=0.6
.ic v(xadc.xcore.cm6)=0.64 v(xadc.xcore.xs6.xf.tp)=0.64 v(xadc.xcore.xs6.xf.tn)=0.64
+ v(xadc.xcore.xs6.xf.bp)=0.6 v(xadc.xcore.xs6.xf.bn)=0.6 v(xadc.xcore.o6p)=0.6 v(xadc.xcore.o6n)=0.6
* end of CMFB preset

.control
save v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
+ i(vvdda) i(vvddd) i(vrefp) i(vrefn)
let tstop = 76.5*period
* The run starts from the preset nodes (uic), because the operating point that follows the
* first event pass of the XSPICE bridges fails to converge.
* CPU: the XSPICE bridges cut trtol to 1 unless xtrtol restores it, and reltol = 1e-3 halves
* the time points again, so the whole-converter run stays near 20 minutes of one core
option reltol=1e-3 xtrtol=7
tran 1n $&tstop uic

* power over the 64 periods in which the record's samples are taken
let start = 7*period
let stop = 71*period
meas tran idda avg i(vvdda) from=$&start to=$&stop
meas tran iddd avg i(vvddd) from=$&start to=$&stop
meas tran irefp avg i(vrefp) from=$&start to=$&stop
meas tran irefn avg i(vrefn) from=$&start to=$&stop
let power_mw = -1e3*(vdd_level*idda + vddd_level*iddd + 0.85*irefp + 0.35*irefn)
echo "power_mw = $&power_mw"

linearize v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
set wr_singlescale
set wr_vecnames
wrdata sndr_pins.txt v(clk) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
.endc
.end
