* wake: Cocado from PD with CMFB capacitors discharged, DC input of +0.18 V differential
.param period=50n
.csparam period={period}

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

* input, clock, and PD falling mid-way through the low half of clock 4
Vinp inp_src 0 0.69
Vinn inn_src 0 0.51
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 {vdd} {4.25*period} {vdd} {4.25*period+200p} 0)
Rpd pd_src pd 50

Xadc inp inn refp refn ibias clk pd d0 d1 d2 d3 d4 d5 d6 d7 valid vdda vddd 0 cocado

.include $ROOT/benches/wake_start.inc

.control
save v(clk) v(pd) v(inp) v(inn) v(refp) v(refn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) v(valid)
let tstop = 50.2*period
* The run starts from the preset nodes (uic), because the operating point that follows the
* first event pass of the XSPICE bridges fails to converge.
* CPU: the XSPICE bridges cut trtol to 1 unless xtrtol restores it, reltol = 1e-3 halves the
* time points again, KLU factors the matrix in a third of the default solver's time, and the
* trapezoidal rule takes a third fewer iterations than gear.
option reltol=1e-3 xtrtol=10 klu method=trap
tran 1n $&tstop uic

linearize v(clk) v(pd) v(valid) v(inp) v(inn) v(refp) v(refn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
set wr_singlescale
set wr_vecnames
wrdata wake_pins.txt v(clk) v(pd) v(valid) v(inp) v(inn) v(refp) v(refn)
+ v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7)
.endc
.end
