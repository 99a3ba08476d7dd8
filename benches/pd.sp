* pd: Cocado supply current in power-down, clock running, logic as kit cells
.param period=50n
.csparam period={period}

.include cells/cocado_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
.include $ROOT/build/cocado_logic_cells.spice

* supplies and references
Vvdda vdda 0 {vdd}
Vvddd vddd 0 {vddd}
Vrefp refp_src 0 0.85
Vrefn refn_src 0 0.35
Rrefp refp_src refp 10
Rrefn refn_src refn 10
Ibias 0 ibias 10u
Rbias ibias 0 10meg

* mid-scale input and a running clock
Vinp inp_src 0 0.6
Vinn inn_src 0 0.6
Rinp inp_src inp 100
Rinn inn_src inn 100
Vclk clk_src 0 pulse(0 {vdd} {period/2} 200p 200p {period/2-200p} {period})
Rclk clk_src clk 50

* PD stays low for three clocks so that every comparator latch is strobed before the idle current is taken
Vpd pd_src 0 pwl(0 0 {3.25*period} 0 {3.25*period+200p} {vdd})
Rpd pd_src pd 50

Xcore inp inn refp refn ibias clk pd dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dh5 dl5 dh6 dl6
+ f0 f1 f2 clkd vdda 0 cocado_core
Xlogic clkd pd dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f0 f1 f2
+ d0 d1 d2 d3 d4 d5 d6 d7 valid vddd 0 cocado_logic_cells

.control
save v(pd) v(clkd) v(valid) i(vvdda) i(vvddd)
let tstop = 9*period
tran 0.5n $&tstop

* idle current over the last two clocks
let start = 7*period
meas tran idda_pd avg i(vvdda) from=$&start to=$&tstop
meas tran iddd_pd avg i(vvddd) from=$&start to=$&tstop
let supply_ua = -1e6*(idda_pd + iddd_pd)
echo "supply_ua = $&supply_ua"
.endc
.end
