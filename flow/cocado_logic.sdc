# Cocado logic constraints, 20 MS/s

# CLKD at the logic's clock pin
# CLKD_PERIOD_NS overrides the period for a stretch check at 40 MS/s. The input budgets below are
# set by the clock generator's edges in ns and stay as they are.
if {[info exists ::env(CLKD_PERIOD_NS)]} {
  set period $::env(CLKD_PERIOD_NS)
} else {
  set period 50.0
}
create_clock -name clkd -period $period [get_ports clkd]

# drivers and loads
# CLKD comes from an inverter in the clock generator (1 um NMOS, 2 um PMOS) and every decision
# from its comparator's NAND SR latch (1 um devices). The decision and flash lines run along the
# pipeline, up to 600 um of Metal2 at 0.1 fF/um.
set odd_decisions [get_ports {dh[1] dl[1] dh[3] dl[3] dh[5] dl[5]}]
set even_decisions [get_ports {dh[2] dl[2] dh[4] dl[4] dh[6] dl[6]}]
set flash_bits [get_ports {flash[*]}]
set decisions [concat $odd_decisions $even_decisions $flash_bits]
set outputs [get_ports {code[*] valid}]

set_driving_cell -lib_cell sg13g2_inv_1 -pin Y [get_ports clkd]
set_driving_cell -lib_cell sg13g2_nand2_1 -pin Y $decisions
set_load 0.06 $decisions
set_load 0.02 $outputs

# decision timing
# Edges from the clock generator's short deck (benches/clockgen_phases.sp) with CLKD's edges
# measured as well, extracted, at ss, tt and ff and 0, 27 and 70 C. The comparators decide in 0.8
# to 1.5 ns at 5 mV beyond their offset (offset bench), and longer near the threshold, so each
# budget runs to the DAC phase that acts on the decision: a decision later than that is already a
# fault of the analog part.

# odd stages and flash
# CLKD and P1E are both inverters on the phase-1 request and fall together. SO and FS rise 0.18 to
# 0.51 ns after CLKD falls, and P2D, which switches the odd stages' DACs, rises 4.1 (ff) to 7.8 ns
# (ss) after it. The flash drives no DAC and takes the same budget.
set_input_delay -clock clkd -clock_fall -max 8.0 [concat $odd_decisions $flash_bits]
set_input_delay -clock clkd -clock_fall -min 0.0 [concat $odd_decisions $flash_bits]

# even stages
# SE rises at the end of phi2, 1.1 (ff) to 2.3 ns (ss) before CLKD rises after the non-overlap, so
# an even decision can change before that edge. P1D rises 2.7 to 4.8 ns after it.
set_input_delay -clock clkd -max 5.0 $even_decisions
set_input_delay -clock clkd -min -2.4 $even_decisions

# code and valid
# The code is launched on CLKD's rise and must settle within half a period, so that a receiver can
# take it on either edge of CLK.
set_output_delay -clock clkd -max [expr {$period / 2.0}] $outputs
set_output_delay -clock clkd -min 0.0 $outputs

# PD comes straight from the macro pin and is asynchronous to CLKD. The two-flop synchroniser takes
# its release, so its path is only held to a loose 5 ns bound and gets no hold check.
set_max_delay 5.0 -ignore_clock_latency -from [get_ports pd]
set_false_path -hold -from [get_ports pd]
