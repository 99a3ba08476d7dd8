# Cocado

Cocado is an 8-bit, 20 MS/s pipeline ADC hard macro on IHP SG13G2, built from sg13_lv devices
only, for the receive channel of a wearable ultrasound patch. It runs from 1.08 to 1.32 V over
0 to 70 °C, sleeps under PD between bursts and is specified to deliver good codes within 40
clocks of waking. Its first two stages are unity-gain 1.5-bit stages: C1 and C2 sample the
input while C3 is discharged, and during amplification C2 and C3 sit in feedback while C1 goes
to the reference. The residue is Vin − D·Vref/2 with a feedback factor of two thirds, and the
residue swing is half that of a flip-around stage, which eases the OTA's headroom at 1.08 V.
Four flip-around 1.5-bit stages and a 2-bit flash follow, and the logic aligns and adds the
decisions with redundancy:

    code = 126 + 64·D1 + 32·D2 + 16·D3 + 8·D4 + 4·D5 + 2·D6 + F

```
 INP/INN ─► S1 mdac_ug ─► S2 mdac_ug ─► S3 mdac_fa ─► S4 ─► S5 ─► S6 mdac_fa ─► flash (3 comparators)
              │ DH1 DL1      │ DH2 DL2      │ DH3 DL3     │     │      │              │ F0 F1 F2
              └──────────────┴──────────────┴─────────────┴─────┴──────┴──────────────┴──► logic ─► D[7:0], VALID
 REFP/REFN ─► ladder (taps, VCM, VCMI)    IBIAS, PD ─► bias    CLK, PD ─► clockgen ─► phases, strobes, CLKD
```

The datasheet is doc/datasheet.md. The blocks, nets and port orders are in doc/blocks.md, the
review of the plan in doc/design_review.rst, and the design failures met so far in
doc/design_notes.md.

## Results

Every block that the stage-1 residue bench holds is drawn and simulated from its extraction
(Magic's capacitance, with each device's fingers merged back, see below): stages 1 and 2
(mdac_ug, one cell), the clock generator, the bias network, the ladder and the dummy that loads
S2 and S6. Stages 3 to 6 and the flash are still schematic, so a whole-converter figure is
*mixed*: the drawn blocks extracted, the rest schematic. The logic rows are Icarus runs and the
flow rows OpenROAD on the routed logic, and the model rows come from the behavioural model fed by
its own block runs at tt. Run I is `bash .ci/run` with an empty HOME on a clean clone of commit
32ee8dc (2026-12-21, 8 cores, nothing else on the machine), which ran `signoff run` on all six
configurations and ended SIGNOFF PASS for every one of them (clockgen, bias, ladder, fa_dummy,
mdac_ug and cocado) in 2,078 s of wall time and 161.3 core-minutes of CPU. Every circuit figure
of run I equals that of runs G and H (commits 4d57155 and c0789ea) to the last digit, except
pd_current, which now holds the routed logic. The figures of a row with several corners or
temperatures are listed in that order, and the margin is taken from the worst of them.

| Row | Limit | Figure | Margin | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.128 / 0.137 / 0.160 %; ss 0.128 / 0.136 / 0.162 %; ff 0.151 / 0.167 / 0.207 % (0/27/70 °C) | 0.043 % (ff, 70 °C) | extracted | I, met |
| residue of signoff/mdac_ug.toml (the drawn stage's own row) | ≤ 0.25 % | tt 0.137 %, ss 0.128 %, ff 0.207 % (each corner's own temperature) | 0.043 % (ff) | extracted | I, met |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | tt 64.09 / 65.11 / 66.92°; ss 62.88 / 63.99 / 65.84°; ff 65.29 / 66.36 / 68.41° | 7.88° (ss, 0 °C) | mixed | I, met |
| sndr_tt | ≥ 45 dB | 48.40 dB | 3.40 dB | mixed | I, met |
| sndr | ≥ 43 dB | 48.40 / 46.37 / 47.93 dB | 3.37 dB (ss) | mixed | I, met |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | 8 clocks | mixed | I, met |
| pd_current | ≤ 2 µA | 1.52 µA at ff, 70 °C, routed logic as kit cells | 0.48 µA | mixed | I, met |
| power | ≤ 5 mW | 2.00 mW at tt | 3.00 mW | mixed | I, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV at tt | 2.16 mV | schematic | I, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV at tt | 23.4 mV | schematic | I, met |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | I, met |
| flow_setup_slack | ≥ 0 ns | 4.61 ns, slow Liberty, 5 % derate | 4.61 ns | routed logic | I, met |
| flow_hold_slack | ≥ 0 ns | 0.126 ns, fast Liberty, 5 % derate | 0.126 ns | routed logic | I, met |
| flow_violations | 0 | 0 | | routed logic | I, met |
| model_sndr (stretch, no limit) and goal model_agreement_db | ≤ 1.5 dB from sndr_tt | 49.63 dB at tt, 1.23 dB from sndr_tt | 0.27 dB | model | I, met |
| model_enob (stretch) | ≥ 7.3 bits | 7.63 bits at tt, noise estimated | 0.33 bits | model | I, met |
| model_dnl (own row) | ≤ 0.5 LSB | 0.22 LSB at tt, noise estimated | 0.28 LSB | model | I, met |
| model_inl (own row) | ≤ 1 LSB | 0.30 LSB at tt, noise estimated | 0.70 LSB | model | I, met |
| sndr_40msps (stretch) | ≥ 40 dB | 33.02 dB at tt | -6.98 dB | mixed | I, unmet, gates nothing, in signoff/pending |
| clockgen nonoverlap (clockgen's own configuration) | ≥ 0.5 ns | tt 1.215 / 1.223 / 1.226; ss 1.724 / 1.719 / 1.713; ff 0.889 / 0.891 / 0.897 ns | 0.389 ns (ff, 0 °C) | extracted | I, met |
| clockgen early_lead (own row) | ≥ 0.3 ns | tt 0.512 / 0.518 / 0.526; ss 0.858 / 0.862 / 0.865; ff 0.320 / 0.326 / 0.335 ns | 0.020 ns (ff, 0 °C) | extracted | I, met |
| clockgen strobe_lead (own row, SO and SE) | > 0 ns | tt 0.181 / 0.176 / 0.169; ss 0.370 / 0.362 / 0.349; ff 0.090 / 0.086 / 0.082 ns | 0.082 ns (ff, 70 °C) | extracted | I, met |
| clockgen flash_strobe_lead (own row) | > 0 ns | tt 0.245 / 0.243 / 0.240; ss 0.469 / 0.464 / 0.456; ff 0.136 / 0.134 / 0.133 ns | 0.133 ns (ff, 70 °C) | extracted | I, met |
| bias ready (bias's own configuration) | ≤ 400 ns | tt 244 / 253 / 270; ss 266 / 275 / 290; ff 227 / 237 / 255 ns | 110 ns (ss, 70 °C) | extracted | I, met |
| ladder tap_error (ladder's own configuration) | ≤ 2 mV | tt 0.43 / 0.53 / 0.70; ss 0.97 / 1.14 / 1.46; ff 0.39 / 0.47 / 0.63 mV | 0.54 mV (ss, 70 °C) | extracted | I, met |
| fa_dummy input_capacitance (fa_dummy's own configuration) | 258 to 315 fF | 265.9 fF at tt | 7.9 fF (low side) | extracted | I, met |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | 7.4 Ω | schematic | I, met |
| ota_gain (own row) | ≥ 66 dB | least 78.0 dB (ss, 70 °C), table below | 12.0 dB | schematic | I, met |
| ota_gain_typical (own row, ota_gain's typical point alone) | ≥ 66 dB | 83.9 dB at tt, 27 °C | 17.9 dB | schematic | I, met |
| ota_gain_swing (own row) | ≥ 60 dB | least 72.8 dB (ss, 70 °C) | 12.8 dB | schematic | I, met |
| ota_gain_small (own row, stage 3–6 OTA) | ≥ 46 dB | least 54.7 dB (ss, 70 °C) | 8.7 dB | schematic | I, met |

The pm bench opens 28 loops at each point: every stage's differential and common-mode loop and
every booster's differential and common-mode loop. Its least margin is S2's booster_n
differential loop at every point. With the extracted stages, phase 1's operating point had
failed under KLU at ff, 0 and 27 °C, because an amplifying stage has no feedback at DC. The
bench now closes each stage's loop at DC through 10 Gohm from FB to its summing node, and every
point solves (design notes).

Against run F, SNDR fell by 0.4 dB at tt, 1.1 dB at ss and 0.5 dB at ff, and sndr_40msps from
34.9 to 33.0 dB. Run G changed several things at once: the clock generator's extraction moves
every phase about 0.25 ns later and the DAC phases 0.35 to 0.55 ns later, the bias master and
VCMI replica are stronger, and the ladder and dummy are extracted. The plan notes that the
13-in-64 record moves by up to 1.5 dB when the sample instants move by 0.1 ns. We have not
separated these causes. Power rose by 60 µW with the bias change (1.94 to 2.00 mW).
doc/plots/sndr_spectrum_tt.png is the spectrum of the sndr_tt record, written by `make sndr`
on a clean clone of commit 84558d4 (48.40 dB, the same as run I).

Every locked row, goal and part of the specification is met or built in run I, and every
configuration ends SIGNOFF PASS. signoff/pending, which CI prints, still lists what is short of
its aim: the stretch row sndr_40msps, which gates nothing, the CPU of the sndr and sndr40 runs and
of the planted model fault against the plan's ceilings, and the routed logic's share of the power-down current against the
0.8 µA that design review row 15 budgets for it.

### Behavioural model

The model (model/, `make model`) takes its parameters from its own block runs at the corner,
made through the cells that signoff passes it: a 14-clock transient of the whole analog core with
DC levels and two ramps through S1's sampling edge (every stage's gain, reference step, offset
and settling time constant, and the sampling instant, input network included), a ladder deck with
every comparator on its tap (the thresholds), and .noise runs of a unity-gain and a flip-around
stage held in amplification. It then rebuilds the sndr_tt record from the same stimulus file
(benches/sndr_stimulus.inc, which benches/sndr.sp includes too) without noise or random
mismatch, and adds one fixed draw of capacitor mismatch (the kit's cap_cmim matching, unit by
unit), comparator offset and the noise estimate for ENOB, DNL and INL. Its noise is an estimate:
kT/C of the sampling capacitors plus each stage kind's output noise from .noise, 569 µV rms at the
input at tt. The record moves between about 48.4 and 50.6 dB when the sampling instant (0.875 ns
after the middle of the CLK fall) moves by ±25 ps, so the 1.23 dB of agreement rests on that
measured instant. Its parameters hold at tt only (design notes), where every model row is set.
The planted fault fa_cf_unit_left_out (one Cf unit left out of mdac_fa's P side) takes model_dnl
from 0.22 to 1.00 LSB (missing codes), run I.

| Model figure at tt, run I | Value |
|---|---|
| SNDR of the sndr_tt record, no noise | 49.63 dB (transistors 48.40 dB) |
| SINAD and ENOB at 9.84 MHz, −1 dBFS, 16,384 samples, noise estimated | 47.66 dB, 7.63 bits |
| largest DNL and INL, sine histogram of 131,072 samples, end-point line | 0.22 LSB, 0.30 LSB |
| sampling delay after the middle of the CLK fall | 0.875 ns |
| stage 1 and 2 gain | 0.9997, 0.9988 |
| stage 3 to 6 gain | 1.981, 2.000, 1.990, 1.993 |
| settling time constants, stages 1 to 6 | 2.41, 1.66, 2.99, 2.55, 2.63, 2.11 ns |

### Logic and flow

The logic (rtl/cocado_logic.sv) is taken through the kit's stock OpenROAD flow by `make flow`
(flow/config.mk, products in build/flow) at the slow and fast Liberty corners, filled with
sg13g2_fill cells only, and `make flow-bench` times the routed logic again in OpenSTA, one corner a
session, with a 5 % derate. Its worst setup slack (4.61 ns at the slow corner) is the 5 ns bound
on PD's path into the synchroniser, and the data paths have 15.62 ns. At 25 ns (40 MS/s) the
slow corner keeps 3.12 ns. The pd bench simulates the routed netlist with its clock tree, port
buffers and fill as kit cells (`make netlist`). The planted fault even_sums_on_rising_edge
(even stages' partial sums on the rising edge of CLKD) gives 546 failures in the logic's bench,
run I.

### Drawn blocks

Every analog block that the stage-1 residue bench holds is drawn: stage 1 (mdac_ug), the clock
generator, the bias network, the ladder and the stage-input dummy (fa_dummy). Each has a short
KLayout script in layout/ that places the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, rppd, rsil,
cap_cmim, ptap1, ntap1) one at a time in hand-ordered rows, and layout/rows.py holds what the
five share: the schematic reader, the rows with their ties, the resistor rows and capacitors,
and the wiring. Every source or drain strip rises on Metal2 to a Metal3 track in the channel
above its row, every gate bar falls to a track in the channel below, and a Metal4 trunk joins a
net's tracks. The connections are read from the schematic, so LVS checks the placement and the
metal. `make layout` writes build/gds/ (never committed).

| Block | Drawn as |
|---|---|
| mdac_ug | six MOSFET rows under a 6 × 5 array of 50 fF units with a ring of 18 dummies on VSS; OTA input pair common-centroid (ABBA about the split tail), cascodes, loads and boosters mirrored, one a side; summing nodes straight down from the array with no other trunk within 8 µm |
| clockgen | PD gate, run latch and clock buffers in two rows at the bottom, then three rows of phase drivers with phi1 left of the axis and phi2 right, 22 driver pairs and 12 pairs of phase trunks mirrored within 0.4 µm; non-overlap and DAC delay resistors under their capacitors on top |
| bias | four MOSFET rows; the NMOS 2/4 µm and PMOS 4/2 µm current units each in one row with every copy interleaved with its master about the row's middle; resistors as series segments in one row; VCMI, VSETN and VSETP capacitors on top |
| ladder | one row of 34 rppd units: R1, a dummy, the 30 equal inner segments, a dummy, R32 (the end segments shorter by the PD switches' resistance) and the rsil VCM link; PD switches below, decoupling capacitors above |
| fa_dummy | switches in two mirrored rows, each side's eight 12.5 fF units as one 2 × 4 block |

Every row has its ties close enough for the kit's latch-up rules (LU.a, LU.b), which DRC checks. The picture
doc/plots/drawn_blocks.png shows the five blocks side by side at one scale (`make layout-plot`).

Magic extracts every finger as a device, and scripts/merge_fingers.py merges each device's
fingers back into one with their areas and perimeters summed (`make extract`,
build/extracted/BLOCK.merged.spice). signoff checks that this netlist matches the schematic and
holds Magic's capacitance, and every bench that holds a drawn block simulates it. The drawn blocks
carry no estimated wire loads. The routing between blocks, which no layout holds yet (bias lines
to the six stages, ladder taps along the pipeline, phase and strobe trunks), is estimated at the
top level of cocado_core and of each bench that holds the blocks, labelled as such.

In the capacitor array of mdac_ug each side's C2, C3 and whole C1 have their centroid on the
array's centre. C1a and C1b apart do not. On the P side C1a sits in column 0 and C1b in column 3,
1.5 columns (10.8 µm) either side of the centre, and on the N side in columns 1 and 2, 0.5
columns either side. Stage 1 switches C1a and C1b together, so only their sum counts there, but
stage 2 switches C1a alone for its Vref/4 term, and both sides' C1a lie left of the centre, one
column (7.21 µm) off on average. A linear gradient g of capacitance across the array therefore
scales stage 2's Vref/4 term by 1 ± g · 7.21 µm. With g = 1 %/mm (an assumed figure, not one of
the kit's) that is 0.0072 %, or 9 µV on the 125 mV step (0.002 LSB), against 0.17 % of random
mismatch (sigma) for one 50 fF unit.

| Block | Area (signoff's CELL.area_um2) | Wiring (CELL.wiring_fF) | DRC, LVS |
|---|---|---|---|
| mdac_ug | 33,910 µm² | 2,049 fF | 0 errors, 172 devices match |
| clockgen | 21,189 µm² | 1,047 fF | 0 errors, 134 devices match |
| bias | 14,436 µm² | 612 fF | 0 errors, 90 devices match |
| ladder | 16,086 µm² | 206 fF | 0 errors, 45 devices match |
| fa_dummy | 1,730 µm² | 127 fF | 0 errors, 28 devices match |
| the five | 87,351 µm² | | |

DRC is the kit's KLayout deck and LVS is Magic and netgen, both run by signoff, in each block's
own configuration and in signoff/mdac_ug.toml (run I, and runs G and H before it). The planted
layout fault tests/faults/c2_unit_on_c1_plate.patch puts one C2 unit's bottom plate on C1a's net,
and LVS of signoff/mdac_ug.toml catches it.

### OTA at the nine points

ota_ac on the schematic OTA, run E (runs F and G gave the same gains). Gains are DC gains; "at swing" is the lower of the incremental gains at ±125 mV a
side. The boosters' unity-gain frequencies lie above those of the stage loops (71 to 133 MHz in
the pm bench) and below the OTA's own. The last column is the least V_DS − V_dsat over the
devices of the stage 1–2 OTA at both ends of the swing. A negative value means that a device
reaches the edge of triode at the end of the swing, which the gain at swing already includes.

| Point | OTA gain (dB) | at swing (dB) | S3–S6 OTA (dB) | booster_n (dB) | booster_p (dB) | S3–S6 booster_n (dB) | OTA UGF (MHz) | booster UGF n / p (MHz) | least V_DS − V_dsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | 86.1 | 85.5 | 61.8 | 40.9 | 43.3 | 40.9 | 539 | 342 / 349 | 2 |
| tt, 27 °C | 83.9 | 83.1 | 60.6 | 40.1 | 42.8 | 40.1 | 496 | 317 / 316 | -8 |
| tt, 70 °C | 80.1 | 78.9 | 58.6 | 38.7 | 42.0 | 38.7 | 431 | 282 / 269 | -24 |
| ss, 0 °C | 84.2 | 81.4 | 58.7 | 39.2 | 41.6 | 39.2 | 483 | 338 / 356 | -25 |
| ss, 27 °C | 81.9 | 78.3 | 57.3 | 38.5 | 40.4 | 38.5 | 445 | 314 / 322 | -38 |
| ss, 70 °C | 78.0 | 72.7 | 54.6 | 37.3 | 38.0 | 37.3 | 388 | 279 / 272 | -58 |
| ff, 0 °C | 86.1 | 85.7 | 63.0 | 41.1 | 43.7 | 41.1 | 596 | 343 / 335 | -6 |
| ff, 27 °C | 83.6 | 83.2 | 61.8 | 40.1 | 43.2 | 40.1 | 545 | 317 / 300 | -17 |
| ff, 70 °C | 79.5 | 78.8 | 59.7 | 38.5 | 42.3 | 38.5 | 468 | 280 / 252 | -35 |

### Budgets

| Budget | Value |
|---|---|
| MOSFETs in the analog part (`make count`) | 1,042 of 1,050 (S1, S2 154 each; S3 to S6 120 each; flash 66; clockgen 124; bias 48; ladder 4; S6 dummy 12) |
| Logic, routed by the stock flow on sg13g2_stdcell | 186 cells (43 flip-flops) of 3,522 µm² and 454 fill cells in a 122.3 µm square block of 14,956 µm² (126 cells and 3,028 µm² synthesised alone), run I |
| Latency | the code of a sample taken at a CLK fall is on D after the fourth rising CLKD edge that follows |
| VALID | high after the 32nd clock after PD falls |
| Drawn blocks | 87,351 µm² for the five, table under Drawn blocks, run I; about 0.26 mm² estimated for the whole macro (datasheet) |
| Power by block | datasheet, from the hand-run bench power_split at tt (logic 50.2 µW as routed kit cells, not part of the power row's d_cosim logic) |

CPU of each run in run I. Every ngspice run is one thread, at most eight ran at once on the eight
cores, and nothing else of ours ran on the machine, so a run's wall time (its run folder's first
and last files) stands for its CPU. The model bench prints its own children's CPU (bench_cpu_s).
Runs G and H, the same work without the model, the flow and their faults, took 145.2 and 161.2
core-minutes, which shows how much the machine alone moves these figures.

| Bench | Runs in CI | CPU a run | Ceiling of the plan |
|---|---|---|---|
| sndr (74.5 clocks) | 3 | 14.3 to 14.9 min | 12 min |
| sndr40 | 1 | 13.8 min | 12 min |
| wake (55 clocks) | 3 | 8.8 to 9.1 min | 10 min |
| residue (18 clocks), cocado.toml | 9 | 3.7 to 4.0 min | 4 min |
| residue, mdac_ug.toml | 3 | 3.7 to 3.8 min | 4 min |
| pm | 9 | 0.9 to 1.1 min | 2 min |
| pd (routed logic as kit cells) | 1 | 2.4 min | 8 min |
| model (its four block runs and the model) | 1 | 3.9 min | |
| offset | 30 | 6 to 13 s | 20 s |
| ota_ac, switch | 10, 1 | 2 to 4 s | |
| clockgen short deck (clockgen.toml) | 9 | 6 to 12 s | |
| bias deck (bias.toml) | 9 | 2 to 6 s | |
| ladder deck (ladder.toml) | 9 | 1 to 3 s | |
| fa_dummy deck (fa_dummy.toml) | 1 | under 1 s | |
| DRC, LVS and extraction of the five blocks | 5 configurations | 6 to 11 s of DRC and 1 to 3 s of LVS a configuration | |
| the stock flow (`make flow`, 8 cores) and its timing (`make flow-bench`) | 1 | 49 s of wall time, 48 s of CPU by the flow's logs; 2 s | |
| planted fault booster_n_swapped_inputs (ota_ac at tt, 27 °C, row ota_gain_typical) | 1 | a few seconds | 3 min |
| planted fault even_sums_on_rising_edge (logic bench) | 1 | under 1 s | 3 min |
| planted fault fa_cf_unit_left_out (model bench, row model_dnl) | 1 | 4.0 min | 3 min |
| planted fault c2_unit_on_c1_plate (make layout, LVS) | 1 | 8 s of wall time | 3 min |
| the whole CI pass (`times`) | | 161.3 core-minutes and 34.6 minutes of wall time (run I) | 200 core-minutes |

The sndr and sndr40 runs are over their ceiling of 12 minutes, and signoff/pending says so. Four
attempts at their CPU are recorded in doc/design_notes.md (trtol = 15, trtol = 10 and the
trapezoidal rule, each of which stopped an ss run with "timestep too small", and a 5 ns step
ceiling in place of the 1 ns one, which saved nothing), so they stay at trtol = 7 with a 1 ns
ceiling. The planted model fault reruns the whole model bench, so it takes the bench's
4 minutes, a minute over the plan's 3-minute ceiling for a fault. The pass took 161.3
core-minutes, under the aim of 170 on a quiet machine and the gate of 200. `bash .ci/run` prints
its wall time and the CPU of every run it made, and fails above 200 core-minutes.

## Running it

The project needs these tools on PATH, which come with the machine and not from a package
registry: ngspice 45 with d_cosim, Icarus Verilog, Yosys (with read_slang), OpenROAD with
OpenROAD-flow-scripts under $FLOW_HOME (default /opt/orfs/flow), KLayout with the kit's PCells,
Python 3, the IHP SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off tool that judges every
row. Only a run whose last line reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that
everything that failed is on the pending list, signoff/pending, which CI prints. The Python
packages (numpy, matplotlib, pytest, in requirements.txt) are installed with pip by the make
targets that need them, once for each clone.

### First run

Two commands do all the set-up on a fresh clone. Both were run that way, on clean clones with an
empty HOME on this 8-core machine.

    make sndr

installs the Python packages, builds the logic for d_cosim, draws and extracts the five drawn
blocks, and simulates the whole converter at the typical corner. It prints SNDR, SFDR and power
(`sndr tt: ... power_mw=2.0011, sndr_db=48.402, sfdr_db=57.282`, then the rows sndr_tt, sndr and
power as met) and writes the spectrum to doc/plots/sndr_spectrum_tt.png. It took 13 min 13 s
(commit 84558d4), almost all of it one ngspice run.

    bash .ci/run

installs the apt packages make, rsync and patch and the Python packages, then runs `make check`:
the unit tests (183 in about 18 s), the logic's flow, and `signoff run` whole on each
configuration (clockgen, bias, ladder, fa_dummy, mdac_ug and cocado). Each configuration prints
its checks and ends with its verdict, and the run ends with signoff/pending, the wall time and
the CPU of every run. Run I took 34.6 minutes and 161.3 core-minutes, and every configuration
ended SIGNOFF PASS. It must be run as root (apt-get). On two cores we expect about 80
minutes, which has not been tried.

### Other targets

The five drawn blocks and their merged extractions (`make all` builds both, with the logic and
its flow), and the picture of the five:

    make layout extract
    make layout-plot

The behavioural model at tt, which writes its spectrum, DNL and INL and the stage-1 residue
transfer to doc/plots (about 4 minutes):

    make model

The logic through the stock flow, and its timing and route figures:

    make flow flow-bench

The tests (the scripts' unit tests, then `signoff run` whole on each configuration in signoff/):

    make check

The block benches at the crossed corners (fast devices at 1.08 V and at 1.32 V, slow devices
with best-case passives), outside CI:

    make crossed

The power of each block group (benches/power_split.sp, about 7 minutes, by hand):

    signoff sim signoff/cocado.toml power_split --corner tt
