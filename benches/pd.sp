* pd: Cocado supply current in power-down, clock running, logic as kit cells
.param period=50n
.csparam period={period}

.include cells/cocado_core.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice
* the logic's routed netlist as kit cells, clock tree, port buffers and fill included (make netlist)
.include $ROOT/build/cocado_logic_cells.spice

* The direct Newton pass of the operating point can blow up to NaN, and gmin stepping then starts
* from that state, so we go straight to gmin stepping.
.option noopiter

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

* PD is high from the start, so the run begins at the DC point of power-down and every node that
* only leakage moves (stack nodes, floating plates, bias lines) is already settled.
Vpd pd_src 0 {vdd}
Rpd pd_src pd 50

Xcore inp inn refp refn ibias clk pd dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dh5 dl5 dh6 dl6
+ f0 f1 f2 clkd vdda 0 cocado_core
Xlogic clkd pd dh1 dh2 dh3 dh4 dh5 dh6 dl1 dl2 dl3 dl4 dl5 dl6 f0 f1 f2
+ d0 d1 d2 d3 d4 d5 d6 d7 valid vddd 0 cocado_logic_cells

* Held decisions and the parked clock generator are bistable at DC. These hints start the
* operating point from decided comparator latches (D = -1 in every stage, F = 0) and a parked clock
* generator, and the checks below fail the run if a latch is left undecided.
.nodeset v(dh1)=0 v(xcore.xs1.dhb)={vdd} v(dl1)=0 v(xcore.xs1.dlb)={vdd}
.nodeset v(dh2)=0 v(xcore.xs2.dhb)={vdd} v(dl2)=0 v(xcore.xs2.dlb)={vdd}
.nodeset v(dh3)=0 v(xcore.xs3.dhb)={vdd} v(dl3)=0 v(xcore.xs3.dlb)={vdd}
.nodeset v(dh4)=0 v(xcore.xs4.dhb)={vdd} v(dl4)=0 v(xcore.xs4.dlb)={vdd}
.nodeset v(dh5)=0 v(xcore.xs5.dhb)={vdd} v(dl5)=0 v(xcore.xs5.dlb)={vdd}
.nodeset v(dh6)=0 v(xcore.xs6.dhb)={vdd} v(dl6)=0 v(xcore.xs6.dlb)={vdd}
.nodeset v(f0)=0 v(xcore.f0b)={vdd} v(f1)=0 v(xcore.f1b)={vdd} v(f2)=0 v(xcore.f2b)={vdd}
.nodeset v(xcore.xclk.run)=0 v(xcore.xclk.runb)={vdd} v(xcore.xclk.pdb)={vdd} v(xcore.xclk.sb)=0

.control
save v(vdda) v(clkd) v(valid) v(d0) v(d1) v(d2) v(d3) v(d4) v(d5) v(d6) v(d7) i(vvdda) i(vvddd)
+ v(dh1) v(dl1) v(dh2) v(dl2) v(dh3) v(dl3) v(dh4) v(dl4) v(dh5) v(dl5) v(dh6) v(dl6) v(f0) v(f1) v(f2)
let windows = 2
let window_clocks = 8
let tstop = (2 + windows*window_clocks)*period
tran 2n $&tstop

* two successive windows of whole clocks after two lead-in clocks
let early_start = 2*period
let late_start = early_start + window_clocks*period
meas tran idda_early avg i(vvdda) from=$&early_start to=$&late_start
meas tran iddd_early avg i(vvddd) from=$&early_start to=$&late_start
meas tran idda_late avg i(vvdda) from=$&late_start to=$&tstop
meas tran iddd_late avg i(vvddd) from=$&late_start to=$&tstop
let idda_ua = -1e6*idda_late
let iddd_ua = -1e6*iddd_late
let early_ua = -1e6*(idda_early + iddd_early)
let late_ua = idda_ua + iddd_ua
let window_change_pct = 100*(late_ua - early_ua)/late_ua
echo "idda_ua = $&idda_ua"
echo "iddd_ua = $&iddd_ua"
echo "window_change_pct = $&window_change_pct"

* every comparator latch decided, and D, VALID and CLKD held low
let vdd_level = v(vdda)[0]
let half = vdd_level/2
let undecided = 0
foreach node dh1 dl1 dh2 dl2 dh3 dl3 dh4 dl4 dh5 dl5 dh6 dl6 f0 f1 f2
  meas tran lowest_$node min v($node) from=$&early_start to=$&tstop
  meas tran highest_$node max v($node) from=$&early_start to=$&tstop
  if abs(lowest_$node - half) < 0.3*vdd_level
    let undecided = undecided + 1
  end
  if abs(highest_$node - half) < 0.3*vdd_level
    let undecided = undecided + 1
  end
end
let outputs = v(d0) + v(d1) + v(d2) + v(d3) + v(d4) + v(d5) + v(d6) + v(d7) + v(valid) + v(clkd)
meas tran output_sum_v max outputs from=$&early_start to=$&tstop
echo "latches_undecided = $&undecided"
echo "outputs_high_v = $&output_sum_v"

* The figure stands only if both windows agree within 2 %, every latch is decided and the
* outputs are held low.
let problems = 0
if undecided > 0
  let problems = problems + 1
  echo "pd: $&undecided comparator latch levels are undecided"
end
if output_sum_v > 0.1*vdd_level
  let problems = problems + 1
  echo "pd: D, VALID or CLKD is not held low"
end
if abs(window_change_pct) > 2
  let problems = problems + 1
  echo "pd: the two windows differ by $&window_change_pct %"
end
if problems = 0
  echo "supply_ua = $&late_ua"
else
  echo "pd: supply_ua is not printed"
end
.endc
.end
