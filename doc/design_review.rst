Design review
=============

The plan was reviewed before design work by reviewers who had no part in it. Each row is a
fault that they showed with a concrete case, the fix taken into the plan, and the test or run
that covers it now. Rows 10 and 11 come from a second reading of the plan and the
specification, rows 12 to 15 from a review of the gain-boosted OTA that replaced the first
cut's telescopic one, rows 16 to 22 from a review of the plan to draw the clock generator,
bias, ladder and dummy after stage 1 was drawn, row 23 from a whole-converter run with
device mismatch, and row 24 from a latch-up check of every part of the drawn stage's Activ.

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Covered by
   * - 1
     - Phase margin was only measured in S1 and S3. The cascode pole does not move with load,
       so 60° at the heavily loaded S1 and S3 becomes about 54° at S2 and 49 to 52° at S6,
       which drives only the flash.
     - serious
     - The pm bench opens every loop of all six stages. S6 drives a dummy equal to one
       flip-around stage input, and each OTA size is designed at the lightest load it drives.
     - pm bench, row ota_pm, one margin printed for each of the 28 loops (every stage's
       differential and common-mode loop and every booster loop) at the nine corner and
       temperature points
   * - 2
     - The common-mode loop could not be opened. The CMFB senses the OTA side of the OUT/FB
       break, so an injection there sees about −24 dB at every frequency and no crossover.
     - serious
     - The stage cells bring out CMO/CMI as a port pair (and each booster's output as BNO/BNI
       and BPO/BPI), and pm breaks it with the switched capacitors frozen in amplification, at
       an operating point that the bench checks before it writes any loop.
     - pm bench, common-mode margins of every stage and booster, each in a run of its own
   * - 3
     - The SNDR run started like a wake-up. The CMFB control node has no DC path, so 15
       clocks of CMFB convergence and 6 of pipeline fill met only 8 lead-in clocks, and one
       sample off by 0.1 V caps SNDR near 28 dB.
     - serious
     - sndr presets the CMFB capacitors and control nodes by .ic, the CMFB uses Cs close to
       Cc, and the record starts at latency plus 6 clocks whether or not VALID is high.
     - sndr and sndr40 benches at every corner; the wake bench proves VALID
   * - 4
     - Model agreement was left to chance. The ideal 13-in-64 record spans 47.7 to 51.3 dB
       with the sine's phase, and a 0.1 ns shift of the sample instants moves it by up to
       1.5 dB.
     - serious
     - The model takes its sampling instant, input network and stage transfers from block
       runs at the corner and rebuilds the same record from the same stimulus.
     - model bench (row model_sndr and goal model_agreement_db at tt, its sampling instant
       printed as sample_delay_ns)
   * - 5
     - Power-down leakage missed the flow's decap fill and the flip-flops, 0.6 to 2.5 µA for
       the logic alone at ff, 70 °C.
     - serious
     - The flow fills with sg13g2_fill only, and pd simulates the logic as kit cells.
       Budgets are 0.8 µA analog, 1.0 µA logic and 0.2 µA clock input, since replaced by
       those of row 15.
     - pd bench, row pd_current, on the routed logic with its fill (make netlist); the flow's
       FILL_CELLS in flow/config.mk
   * - 6
     - CI took 55 to 60 minutes on 8 cores, with each long run within 8% of the default
       time-out.
     - serious
     - Budgets of 900 MOSFETs (1,050 since row 14) and 1,200 iterations a clock, circuit
       faults only on short benches, and minutes = 60 on long benches.
     - CI wall time and MOSFET count in the README
   * - 7
     - With C3 shorted while sampling, the OTA input common mode in S1 and S2 stepped 17 mV
       with D each cycle.
     - minor
     - C3 is held between VCMI (top) and VCM (bottom) while sampling, so the summing node
       returns to VCMI for every D.
     - residue bench, summing-node common mode printed as sum_cm_spread_mv (1.6 mV over the
       twelve levels at tt, 27 °C)
   * - 8
     - The noise budget counted only kT/C (0.46 mV). OTA noise adds about 0.17 mV.
     - minor
     - Budget of 0.65 mV, noiseless aim of 47 dB at tt.
     - model bench, noise_estimate_uv (kT/C and .noise of each stage kind in amplification,
       an estimate), used in model_enob, model_dnl and model_inl
   * - 9
     - At ss, 0 °C, 1.08 V a minimum-length transmission gate at 0.6 V has both devices near
       threshold.
     - serious
     - Long, wide switches in fingers, swept for R_on before the stages were built on them.
     - switch bench at ss, 0 °C (row input_switch_ron); residue and sndr at ss
   * - 10
     - The wake row could pass a converter that wakes into a dead state. With "settled" read
       as the last code of the run, a stage-1 CMFB locked at a rail (D1 = +1, residue near
       zero, code near 191 for an input whose code is 174) still gives every code within
       2 LSB of the last, so ready_clocks equals the VALID count.
     - serious
     - The wake bench compares every code with the code that the transfer equation gives for
       its off-centre DC input (+0.18 V, code 174), within 2 LSB, and prints a failing figure
       if the codes never get there.
     - wake bench, row wakeup
   * - 11
     - If the supplies come up with PD low, the logic is never reset, and VALID can be high
       from the first clock or, with a counter that stops past its final count, never.
     - serious
     - The wake counter wraps from any state above its final count, so it always reaches it.
       The datasheet's wake-up sequence requires PD high for a minimum time after the
       supplies are up; there is no power-on reset.
     - logic bench (make logic-bench), which starts the wake counter from each of its 32 states
       and requires VALID within 37 clocks; the datasheet's wake-up sequence
   * - 12
     - The NMOS half of the OTA's stack did not fit at tt and ff. With VCMI on a fixed ladder
       tap the tail node rose as V_GS fell (0.21 V at tt, about 0.26 V at ff, 70 °C), which
       left the NMOS cascode in triode at the lowest output, so the first cut's residue error
       grew with temperature at every corner.
     - serious
     - VCMI comes from a replica in the bias cell (a tail device at its intended V_DS under a
       diode-connected input device at the same current density), and booster_n's set point
       from the same replica. The ladder has no VCMI tap.
     - ota_ac at the nine corner and temperature points, with V_DS and V_dsat of every device
       at both ends of the swing; residue at every corner and temperature
   * - 13
     - Boosters of 20 dB could not give 66 dB at ff, where the plain stage has 38 dB, and the
       gain error alone would then exceed its share of the residue error.
     - serious
     - Boosters of at least 28 dB at ff, 70 °C, and the stage-1–2 OTA designed at ff, 70 °C
       first, to 66 dB at zero output and 60 dB at ±125 mV a side.
     - own rows ota_gain, ota_gain_swing and ota_gain_small (ota_ac at every corner and
       temperature, booster gains printed); residue row at ff, 70 °C
   * - 14
     - The CPU budget was exceeded before any booster was added: the first cut's clean-clone
       CI pass took 238 core-minutes, and about 250 with the parts still to come, about 125
       minutes on a 2-core machine.
     - serious
     - Ceilings of 200 core-minutes a CI pass and 12 minutes a whole-converter run, 10 a wake
       run, 4 a residue run, 2 a pm run, boosters on both cascode pairs in S1 and S2 only, and
       the solver options chosen on timed runs.
     - .ci/run prints its wall time and the CPU of every run it made, and fails above 200
       core-minutes; CPU per run in the README
   * - 15
     - The power-down budget had no margin and no share for the boosters. The clock input's
       10 fF gate alone drew 0.26 µA at 1.32 V and 20 MHz, and the first cut drew 2.21 µA.
     - serious
     - Boosters and replica are switched off by PD, the clock input is a 1.8 fF NAND, the
       logic has 43 flip-flops all in reset during PD, and the pd bench takes the current
       from two settled windows. The routed logic draws 1.04 µA of the total, over its
       0.8 µA share, because the flow adds port buffers, a clock tree and one clock
       inverter for each falling-edge flip-flop. The row keeps 0.48 µA of margin.
     - pd bench, row pd_current at ff, 70 °C, routed logic
   * - 16
     - The drawn stage's own row could not be judged on its extraction. Its residue bench also
       holds the clock generator, bias, ladder and stage-input dummy, which were not drawn, so
       the row read "met on the schematic" and stayed open.
     - serious
     - The four blocks are drawn, each by its own script with the matching it needs, and each
       has a configuration of kind analog with one locked row on that block alone.
     - residue row of signoff/mdac_ug.toml; rows nonoverlap, ready, tap_error and
       input_capacitance of the four block configurations
   * - 17
     - ota_pm was not measured at ff, 0 and 27 °C. With the extracted stages KLU failed the
       operating point of phase 1, and the sparse solver took six to eight times the bench's
       CPU ceiling.
     - serious
     - The cause was an amplifying stage with no feedback at DC, whose differential output
       the extracted stages' asymmetry left to the open-loop gain. The pm bench closes each
       stage's loop at DC through 10 Gohm from FB to the summing node, and a failed operating
       point is a failed run.
     - row ota_pm at the nine corner and temperature points, each run under 2 minutes of one
       core
   * - 18
     - A bias start-up limit of 250 ns could not be met. VBBP carries about 3.8 pF of gate from
       a 10 µA master, and the booster lines took 325 to 384 ns on the schematic.
     - serious
     - The row is locked at 400 ns against the operating point with PD low. The bias master
       was raised to 30 µA and the VCMI replica doubled, for 60 µW, after the stages' loads
       on their own deck took the lines to 488 ns.
     - bias row ready at 0, 27 and 70 °C at every corner, extracted
   * - 19
     - The CI pass would exceed 200 core-minutes once four more blocks were extracted and the
       pm bench ran at every point, with the model, flow and faults still to come.
     - serious
     - The planted booster fault runs ota_ac at one point (own row ota_gain_typical) instead
       of nine, the clock generator's row uses a short deck, and the pm bench's operating
       point was fixed at its cause instead of with the sparse solver. The residue, sndr,
       sndr40 and wake benches integrate with the trapezoidal rule, which takes a quarter to a
       third fewer iterations than gear (165.8 core-minutes in the README's run Q, against
       243.8 with gear on the same machine). Every run has a line in the README's CPU table.
     - .ci/run's CPU sum and the README's CPU table
   * - 20
     - The dummy's capacitance band seemed to be twice its definition (not confirmed). The on
       switches' channels add about 150 fF to the 150 fF of capacitors and wiring.
     - none
     - The band of 258 to 315 fF stands, with its definition in the row.
     - fa_dummy row input_capacitance at tt, extracted
   * - 21
     - The clock generator's locked row guards its widest margin. The strobes lead P1's fall by
       only 0.07 ns (stage) and 0.14 ns (flash) at ff, the early lead is 0.40 ns against
       0.3 ns, and ff had only been run at 70 °C.
     - minor
     - The row runs at 0, 27 and 70 °C, and the clock generator's own configuration holds the
       early lead at 0.3 ns or more and both strobe leads above zero.
     - clockgen rows nonoverlap, early_lead, strobe_lead and flash_strobe_lead at every corner
       and temperature, extracted
   * - 22
     - The ladder row's bench held nine comparators for the kickback test, so its figure would
       count as schematic, and not all segments are equal.
     - minor
     - A ladder-only deck for the row, the kickback test in its own deck, and the 30 inner
       segments drawn as one row of equal units with a dummy at each end.
     - ladder row tap_error at every corner and temperature, extracted; benches/ladder_kick.sp
       by hand
   * - 23
     - With mismatch a booster could hold its OTA's cascodes off after a wake-up (18.8 dB
       SNDR).
     - serious
     - Booster tails are twice a sink; sinks are larger, matched units.
     - rows booster_n_recovery and booster_p_recovery (30 samples), sndr_woken_mismatch
       (2 draws, by hand), tt
   * - 24
     - The middle of booster_p's tail in stage 1 (one 35 µm slice) lay 22.5 µm from a
       substrate tie, past LU.b's 20 µm; the kit's DRC deck flags only an N+ region wholly
       out of reach, so signoff's DRC passed.
     - serious
     - The tail is drawn as two slices with a tie between them.
     - layout/rows.py stops the drawing on any slice with a part more than 19 µm from a tie
       in its row (every drawn block, at each `make layout`)
