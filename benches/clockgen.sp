* clockgen: phase timing, PD gating and supply current with the switch loads
Vdd vdda 0 {vdd}

* The direct Newton pass of the operating point can blow up to NaN here, and gmin stepping then
* starts from that state, so we go straight to gmin stepping.
.option noopiter

* CLK rises at 5 ns and every 50 ns after. PD rises and falls once while CLK is high and once
* while it is low, and stays high from 440 ns.
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 pwl(0 0 15n 0 15.2n {vdd} 112n {vdd} 112.2n 0 340n 0 340.2n {vdd} 392n {vdd} 392.2n 0
+ 440n 0 440.2n {vdd})
Rpd pd_src pd 50

Xdut clk pd p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db so se fs clkd vdda 0 clockgen

* estimated top-level routing, Metal2 at 0.1 fF/um (area and fringe to substrate plus one
* neighbour at minimum spacing, from the kit's Magic extraction rules)
* phase and strobe trunks along the six stages (600 um)
Crp1 p1 0 60f
Crp1b p1b 0 60f
Crp1e p1e 0 60f
Crp1eb p1eb 0 60f
Crp1d p1d 0 60f
Crp1db p1db 0 60f
Crp2 p2 0 60f
Crp2b p2b 0 60f
Crp2e p2e 0 60f
Crp2eb p2eb 0 60f
Crp2d p2d 0 60f
Crp2db p2db 0 60f
Crso so 0 60f
Crse se 0 60f
Crfs fs 0 60f

* loads from the stage cells: about 270 um of NMOS and 820 um of PMOS gate (L = 0.2 um) on each
* main phase, 80 um and 250 um on each early phase, DAC gating, six comparators on each stage
* strobe, three on the flash strobe and the logic clock
XL1 p1 0 cap_cmim w=25.8u l=25.8u
XL1b p1b 0 cap_cmim w=44.7u l=44.7u
XL1e p1e 0 cap_cmim w=14.1u l=14.1u
XL1eb p1eb 0 cap_cmim w=24.4u l=24.4u
XL1d p1d 0 cap_cmim w=8.1u l=8.1u
XL1db p1db 0 cap_cmim w=8.1u l=8.1u
XL2 p2 0 cap_cmim w=25.8u l=25.8u
XL2b p2b 0 cap_cmim w=44.7u l=44.7u
XL2e p2e 0 cap_cmim w=14.1u l=14.1u
XL2eb p2eb 0 cap_cmim w=24.4u l=24.4u
XL2d p2d 0 cap_cmim w=8.1u l=8.1u
XL2db p2db 0 cap_cmim w=8.1u l=8.1u
XLso so 0 cap_cmim w=8.1u l=8.1u
XLse se 0 cap_cmim w=8.1u l=8.1u
XLfs fs 0 cap_cmim w=5.7u l=5.7u
XLclkd clkd 0 cap_cmim w=5.7u l=5.7u

* two more clockgens on their own supplies, with PD high from the start: one with CLK running and
* one with CLK held low, for the PD current with and without the clock. Both start parked at the
* DC point of power-down, where the stack nodes that only leakage moves are already settled.
Vclk3 clk3_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
Rclk3 clk3_src clk3 50
Vpd3 pd3_src 0 {vdd}
Rpd3 pd3_src pd3 50
Vdd3 vdda3 0 {vdd}
Xpd clk3 pd3 r1 r1b r1e r1eb r1d r1db r2 r2b r2e r2eb r2d r2db rso rse rfs rclkd vdda3 0 clockgen
Rclk4 0 clk4 50
Vdd4 vdda4 0 {vdd}
Xstill clk4 pd3 s1 s1b s1e s1eb s1d s1db s2 s2b s2e s2eb s2d s2db sso sse sfs sclkd vdda4 0 clockgen
.nodeset v(xpd.run)=0 v(xpd.runb)={vdd} v(xpd.pdb)={vdd} v(xpd.sb)=0
.nodeset v(xstill.run)=0 v(xstill.runb)={vdd} v(xstill.pdb)={vdd} v(xstill.sb)=0

.control
save v(clk) v(vdda) v(p1) v(p1b) v(p1e) v(p1eb) v(p1d) v(p1db) v(p2) v(p2b) v(p2e) v(p2eb) v(p2d) v(p2db)
+ v(so) v(se) v(fs) v(clkd) v(r1) v(r2) v(s1) v(s2) i(vdd) i(vdd3) i(vdd4) i(vclk3)
* The 1 ns step cap leaves the edge times within 1 ps of a 50 ps cap.
tran 1n 1.5u
let half = v(vdda)[0]/2
let low = 0.1*v(vdda)[0]
let high = 0.9*v(vdda)[0]

* one steady period, phi1 from 205 ns and phi2 from 230 ns
meas tran p1_fall when v(p1)=$&half fall=1 td=210n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=210n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=210n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=210n
meas tran p2eb_fall when v(p2eb)=$&half fall=1 td=210n
meas tran p2_rise when v(p2)=$&half rise=1 td=210n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=210n
meas tran so_rise when v(so)=$&half rise=1 td=210n
meas tran fs_rise when v(fs)=$&half rise=1 td=210n
meas tran p2d_rise when v(p2d)=$&half rise=1 td=210n
meas tran p2_fall when v(p2)=$&half fall=1 td=240n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=240n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=240n
meas tran p2d_fall when v(p2d)=$&half fall=1 td=240n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=240n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=240n
meas tran p1_rise when v(p1)=$&half rise=1 td=240n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=240n
meas tran se_rise when v(se)=$&half rise=1 td=240n
meas tran p1d_rise when v(p1d)=$&half rise=1 td=240n
meas tran p1_fall_next when v(p1)=$&half fall=1 td=260n
meas tran p1d_fall when v(p1d)=$&half fall=1 td=260n

* edges of the heaviest nets, 10 to 90 %
meas tran p1b_edge trig v(p1b) val=$&high fall=1 td=240n targ v(p1b) val=$&low fall=1 td=240n
meas tran p2b_edge trig v(p2b) val=$&high fall=1 td=210n targ v(p2b) val=$&low fall=1 td=210n

* non-overlap: the last edge of one phase to the first edge of the next
let end1 = p1_fall
if p1b_rise > end1
  let end1 = p1b_rise
end
let start2 = p2e_rise
if p2eb_fall < start2
  let start2 = p2eb_fall
end
if p2_rise < start2
  let start2 = p2_rise
end
if p2b_fall < start2
  let start2 = p2b_fall
end
let end2 = p2_fall
if p2b_rise > end2
  let end2 = p2b_rise
end
let start1 = p1e_rise
if p1eb_fall < start1
  let start1 = p1eb_fall
end
if p1_rise < start1
  let start1 = p1_rise
end
if p1b_fall < start1
  let start1 = p1b_fall
end
let nonoverlap12 = 1e9*(start2 - end1)
let nonoverlap21 = 1e9*(start1 - end2)
let nonoverlap_min_ns = nonoverlap12
if nonoverlap21 < nonoverlap_min_ns
  let nonoverlap_min_ns = nonoverlap21
end
let nonoverlap_max_ns = nonoverlap12
if nonoverlap21 > nonoverlap_max_ns
  let nonoverlap_max_ns = nonoverlap21
end
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_max_ns = $&nonoverlap_max_ns"

* early lead, DAC delay and strobe order
let early1 = 1e9*(p1_fall - p1e_fall)
let early2 = 1e9*(p2_fall - p2e_fall)
let early_lead_min_ns = early1
if early2 < early_lead_min_ns
  let early_lead_min_ns = early2
end
let early_lead_max_ns = early1
if early2 > early_lead_max_ns
  let early_lead_max_ns = early2
end
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_max_ns = $&early_lead_max_ns"
echo "early_lead_p1_ns = $&early1"
echo "early_lead_p2_ns = $&early2"
echo "nonoverlap_12_ns = $&nonoverlap12"
echo "nonoverlap_21_ns = $&nonoverlap21"
let rise_skew1 = 1e9*(p1_rise - p1e_rise)
let rise_skew2 = 1e9*(p2_rise - p2e_rise)
let early_rise_skew_max_ns = abs(rise_skew1)
if abs(rise_skew2) > early_rise_skew_max_ns
  let early_rise_skew_max_ns = abs(rise_skew2)
end
echo "early_rise_skew_max_ns = $&early_rise_skew_max_ns"
let dac1 = 1e9*(p1d_rise - p1_rise)
let dac2 = 1e9*(p2d_rise - p2_rise)
let dac_delay_min_ns = dac1
if dac2 < dac_delay_min_ns
  let dac_delay_min_ns = dac2
end
echo "dac_delay_min_ns = $&dac_delay_min_ns"
let decide1 = 1e9*(p1d_rise - se_rise)
let decide2 = 1e9*(p2d_rise - so_rise)
let strobe_to_dac_min_ns = decide1
if decide2 < strobe_to_dac_min_ns
  let strobe_to_dac_min_ns = decide2
end
echo "strobe_to_dac_min_ns = $&strobe_to_dac_min_ns"
let dac_fall_lag1 = 1e9*(p1d_fall - p1_fall_next)
let dac_fall_lag2 = 1e9*(p2d_fall - p2_fall)
echo "dac_fall_lag_ns = $&dac_fall_lag1"
let strobe_after_early1 = 1e9*(so_rise - p1e_fall)
let strobe_after_early2 = 1e9*(se_rise - p2e_fall)
let strobe_after_early_min_ns = strobe_after_early1
if strobe_after_early2 < strobe_after_early_min_ns
  let strobe_after_early_min_ns = strobe_after_early2
end
echo "strobe_after_early_min_ns = $&strobe_after_early_min_ns"
let strobe_lead1 = 1e9*(p1_fall - so_rise)
let strobe_lead2 = 1e9*(p2_fall - se_rise)
let strobe_lead_min_ns = strobe_lead1
if strobe_lead2 < strobe_lead_min_ns
  let strobe_lead_min_ns = strobe_lead2
end
echo "strobe_lead_min_ns = $&strobe_lead_min_ns"
let flash_strobe_after_early_ns = 1e9*(fs_rise - p1e_fall)
echo "flash_strobe_after_early_ns = $&flash_strobe_after_early_ns"
let flash_strobe_lead_ns = 1e9*(p1_fall - fs_rise)
echo "flash_strobe_lead_ns = $&flash_strobe_lead_ns"
let p1b_edge_ps = 1e12*p1b_edge
let p2b_edge_ps = 1e12*p2b_edge
echo "p1b_edge_ps = $&p1b_edge_ps"
echo "p2b_edge_ps = $&p2b_edge_ps"

* supply current over two running periods
meas tran supply_run avg i(vdd) from=205n to=305n
let supply_ma = -1e3*supply_run
echo "supply_ma = $&supply_ma"

* PD current with CLK running, from two successive 0.5 us windows, and with CLK held low
meas tran supply_pd_early avg i(vdd3) from=0.5u to=1u
meas tran supply_pd avg i(vdd3) from=1u to=1.5u
meas tran supply_still avg i(vdd4) from=1u to=1.5u
let pd_supply_ua = -1e6*supply_pd
let window_change_pct = 100*(supply_pd - supply_pd_early)/supply_pd
let pd_static_ua = -1e6*supply_still
let pd_clock_ua = pd_supply_ua - pd_static_ua
echo "pd_supply_ua = $&pd_supply_ua"
echo "window_change_pct = $&window_change_pct"
echo "pd_static_ua = $&pd_static_ua"
echo "pd_clock_ua = $&pd_clock_ua"

* CLK input: the charge that one rising edge takes from the clock source in PD, and the current
* that the source spends on it
meas tran clock_charge integ i(vclk3) from=1004.9n to=1007n
let clock_input_ff = -1e15*clock_charge/v(vdda)[0]
let clock_pin_ua = -1e6*clock_charge/50n
echo "clock_input_ff = $&clock_input_ff"
echo "clock_pin_ua = $&clock_pin_ua"

* both PD instances parked throughout
let parked_pd = v(r1) + v(r2) + v(s1) + v(s2)
meas tran parked_pd_v max parked_pd from=1n to=1.5u
echo "parked_pd_v = $&parked_pd_v"

* PD gating: the phase under way finishes, the first phase after a wake is whole, and nothing
* moves while parked or before that first phase
meas tran sleep_p1_rise when v(p1)=$&half rise=1
meas tran sleep_p1_fall when v(p1)=$&half fall=1
meas tran sleep_p2_rise when v(p2)=$&half rise=1
meas tran sleep_p2_fall when v(p2)=$&half fall=1
meas tran first_p1_rise when v(p1)=$&half rise=1 td=112n
meas tran first_p1_fall when v(p1)=$&half fall=1 td=112n
meas tran last_p2_rise when v(p2)=$&half rise=1 td=320n
meas tran last_p2_fall when v(p2)=$&half fall=1 td=320n
meas tran low_p1_rise when v(p1)=$&half rise=1 td=392n
meas tran low_p1_fall when v(p1)=$&half fall=1 td=392n
meas tran final_p2_rise when v(p2)=$&half rise=1 td=420n
meas tran final_p2_fall when v(p2)=$&half fall=1 td=420n
let sleep_p1_ns = 1e9*(sleep_p1_fall - sleep_p1_rise)
let sleep_p2_ns = 1e9*(sleep_p2_fall - sleep_p2_rise)
let first_p1_ns = 1e9*(first_p1_fall - first_p1_rise)
let last_p2_ns = 1e9*(last_p2_fall - last_p2_rise)
let first_p1_low_ns = 1e9*(low_p1_fall - low_p1_rise)
let final_p2_ns = 1e9*(final_p2_fall - final_p2_rise)
let normal_p1_ns = 1e9*(p1_fall_next - p1_rise)
let normal_p2_ns = 1e9*(p2_fall - p2_rise)
echo "normal_p1_ns = $&normal_p1_ns"
echo "normal_p2_ns = $&normal_p2_ns"
echo "sleep_p1_ns = $&sleep_p1_ns"
echo "sleep_p2_ns = $&sleep_p2_ns"
echo "first_p1_ns = $&first_p1_ns"
echo "last_p2_ns = $&last_p2_ns"
echo "first_p1_low_ns = $&first_p1_low_ns"
echo "final_p2_ns = $&final_p2_ns"
let parked_high = v(p1) + v(p1e) + v(p1d) + v(p2) + v(p2e) + v(p2d) + v(so) + v(se) + v(fs) + v(clkd)
let parked_low = 6*v(vdda) - v(p1b) - v(p1eb) - v(p1db) - v(p2b) - v(p2eb) - v(p2db)
meas tran stray_high_a max parked_high from=85n to=110n
meas tran stray_high_d max parked_high from=490n to=1.5u
meas tran stray_low_a max parked_low from=85n to=110n
meas tran stray_low_d max parked_low from=490n to=1.5u

* SE is high through every phi1, so it may rise as soon as PD falls.
let waking_high = parked_high - v(se)
meas tran stray_high_b max waking_high from=112.5n to=150n
meas tran stray_high_c max waking_high from=392.5n to=404n
meas tran stray_low_b max parked_low from=112.5n to=150n
meas tran stray_low_c max parked_low from=392.5n to=404n
let pd_stray_v = max(vecmax(stray_high_a), vecmax(stray_high_b))
let pd_stray_v = max(pd_stray_v, max(vecmax(stray_high_c), vecmax(stray_high_d)))
let pd_stray_v = max(pd_stray_v, max(vecmax(stray_low_a), vecmax(stray_low_b)))
let pd_stray_v = max(pd_stray_v, max(vecmax(stray_low_c), vecmax(stray_low_d)))
echo "pd_stray_v = $&pd_stray_v"
.endc
.end
