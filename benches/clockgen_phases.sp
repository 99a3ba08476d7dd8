* clockgen_phases: non-overlap, early lead and strobe leads over three clocks
Vdd vdda 0 {vdd}

* We go straight to gmin stepping. At ss the direct Newton pass fails, gmin stepping from its state
* fails too, and source stepping failed at 0 C.
.option noopiter

* CLK rises at 5 ns and every 50 ns after, PD stays low
Vclk clk_src 0 pulse(0 {vdd} 5n 200p 200p 24.8n 50n)
Rclk clk_src clk 50
Vpd pd_src 0 0
Rpd pd_src pd 50

Xdut clk pd p1 p1b p1e p1eb p1d p1db p2 p2b p2e p2eb p2d p2db so se fs clkd vdda 0 clockgen

* estimated top-level routing, as in cocado_core: phase and strobe trunks along the six stages,
* 60 fF each
XRp1 p1 0 cap_cmim w=6.27u l=6.27u
XRp1b p1b 0 cap_cmim w=6.27u l=6.27u
XRp1e p1e 0 cap_cmim w=6.27u l=6.27u
XRp1eb p1eb 0 cap_cmim w=6.27u l=6.27u
XRp1d p1d 0 cap_cmim w=6.27u l=6.27u
XRp1db p1db 0 cap_cmim w=6.27u l=6.27u
XRp2 p2 0 cap_cmim w=6.27u l=6.27u
XRp2b p2b 0 cap_cmim w=6.27u l=6.27u
XRp2e p2e 0 cap_cmim w=6.27u l=6.27u
XRp2eb p2eb 0 cap_cmim w=6.27u l=6.27u
XRp2d p2d 0 cap_cmim w=6.27u l=6.27u
XRp2db p2db 0 cap_cmim w=6.27u l=6.27u
XRso so 0 cap_cmim w=6.27u l=6.27u
XRse se 0 cap_cmim w=6.27u l=6.27u
XRfs fs 0 cap_cmim w=6.27u l=6.27u

* loads of the six stages: about 270 um of NMOS and 820 um of PMOS gate (L = 0.2 um) on each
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

.control
save v(vdda) v(p1) v(p1b) v(p1e) v(p1eb) v(p1d) v(p2) v(p2b) v(p2e) v(p2eb) v(p2d) v(so) v(se)
+ v(fs) v(clkd) i(vdd)
* The 1 ns step cap leaves the edge times within 1 ps of a 50 ps cap.
tran 1n 165n
let half = v(vdda)[0]/2

* third period: phi1 from 105 ns, phi2 from 130 ns, phi1 again from 155 ns
meas tran p1_fall when v(p1)=$&half fall=1 td=110n
meas tran p1b_rise when v(p1b)=$&half rise=1 td=110n
meas tran p1e_fall when v(p1e)=$&half fall=1 td=110n
meas tran so_rise when v(so)=$&half rise=1 td=110n
meas tran fs_rise when v(fs)=$&half rise=1 td=110n
meas tran p2e_rise when v(p2e)=$&half rise=1 td=110n
meas tran p2eb_fall when v(p2eb)=$&half fall=1 td=110n
meas tran p2_rise when v(p2)=$&half rise=1 td=110n
meas tran p2b_fall when v(p2b)=$&half fall=1 td=110n
meas tran p2d_rise when v(p2d)=$&half rise=1 td=110n
meas tran p2_fall when v(p2)=$&half fall=1 td=140n
meas tran p2b_rise when v(p2b)=$&half rise=1 td=140n
meas tran p2e_fall when v(p2e)=$&half fall=1 td=140n
meas tran se_rise when v(se)=$&half rise=1 td=140n
meas tran p1e_rise when v(p1e)=$&half rise=1 td=140n
meas tran p1eb_fall when v(p1eb)=$&half fall=1 td=140n
meas tran p1_rise when v(p1)=$&half rise=1 td=140n
meas tran p1b_fall when v(p1b)=$&half fall=1 td=140n
meas tran p1d_rise when v(p1d)=$&half rise=1 td=140n
meas tran clkd_fall when v(clkd)=$&half fall=1 td=110n
meas tran clkd_rise when v(clkd)=$&half rise=1 td=140n

* non-overlap: the last edge of one phase to the first edge of the next
let end1 = max(p1_fall, p1b_rise)
let start2 = min(min(p2e_rise, p2eb_fall), min(p2_rise, p2b_fall))
let end2 = max(p2_fall, p2b_rise)
let start1 = min(min(p1e_rise, p1eb_fall), min(p1_rise, p1b_fall))
let nonoverlap_12_ns = 1e9*(start2 - end1)
let nonoverlap_21_ns = 1e9*(start1 - end2)
let nonoverlap_min_ns = min(nonoverlap_12_ns, nonoverlap_21_ns)
echo "nonoverlap_min_ns = $&nonoverlap_min_ns"
echo "nonoverlap_12_ns = $&nonoverlap_12_ns"
echo "nonoverlap_21_ns = $&nonoverlap_21_ns"

* early phases ahead of their main phases
let early_lead_p1_ns = 1e9*(p1_fall - p1e_fall)
let early_lead_p2_ns = 1e9*(p2_fall - p2e_fall)
let early_lead_min_ns = min(early_lead_p1_ns, early_lead_p2_ns)
echo "early_lead_min_ns = $&early_lead_min_ns"
echo "early_lead_p1_ns = $&early_lead_p1_ns"
echo "early_lead_p2_ns = $&early_lead_p2_ns"

* strobes between the early phase and the main phase
let strobe_lead_so_ns = 1e9*(p1_fall - so_rise)
let strobe_lead_se_ns = 1e9*(p2_fall - se_rise)
let strobe_lead_min_ns = min(strobe_lead_so_ns, strobe_lead_se_ns)
let flash_strobe_lead_ns = 1e9*(p1_fall - fs_rise)
let strobe_after_early_min_ns = 1e9*min(so_rise - p1e_fall, se_rise - p2e_fall)
let flash_strobe_after_early_ns = 1e9*(fs_rise - p1e_fall)
echo "strobe_lead_min_ns = $&strobe_lead_min_ns"
echo "strobe_lead_so_ns = $&strobe_lead_so_ns"
echo "strobe_lead_se_ns = $&strobe_lead_se_ns"
echo "flash_strobe_lead_ns = $&flash_strobe_lead_ns"
echo "strobe_after_early_min_ns = $&strobe_after_early_min_ns"
echo "flash_strobe_after_early_ns = $&flash_strobe_after_early_ns"

* DAC phases after their main phase and after the strobe of the stage that drives them
let dac_delay_min_ns = 1e9*min(p1d_rise - p1_rise, p2d_rise - p2_rise)
let strobe_to_dac_min_ns = 1e9*min(p1d_rise - se_rise, p2d_rise - so_rise)
echo "dac_delay_min_ns = $&dac_delay_min_ns"
echo "strobe_to_dac_min_ns = $&strobe_to_dac_min_ns"

* decision edges against the logic's clock, for the input budgets of the logic's constraints
let so_after_clkd_ns = 1e9*(so_rise - clkd_fall)
let fs_after_clkd_ns = 1e9*(fs_rise - clkd_fall)
let p2d_after_clkd_ns = 1e9*(p2d_rise - clkd_fall)
let se_before_clkd_ns = 1e9*(clkd_rise - se_rise)
let p1d_after_clkd_ns = 1e9*(p1d_rise - clkd_rise)
echo "so_after_clkd_ns = $&so_after_clkd_ns"
echo "fs_after_clkd_ns = $&fs_after_clkd_ns"
echo "p2d_after_clkd_ns = $&p2d_after_clkd_ns"
echo "se_before_clkd_ns = $&se_before_clkd_ns"
echo "p1d_after_clkd_ns = $&p1d_after_clkd_ns"

* supply over the measured period
meas tran supply_avg avg i(vdd) from=105n to=155n
let supply_ma = -1e3*supply_avg
echo "supply_ma = $&supply_ma"
.endc
.end
