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
its own block runs at tt. Run Q is `bash .ci/run` with an empty HOME on a clean clone of commit
1693d57 (2026-12-24, 8 cores, nothing else of ours on the machine), which ran `signoff run` on
all six configurations and ended SIGNOFF PASS for every one of them (clockgen, bias, ladder,
fa_dummy, mdac_ug and cocado) in 2,056 s of wall time and 165.8 core-minutes, under the pass's
gate of 200, so `.ci/run` passed. Run Q differs from run P by the benches alone: the residue,
sndr, sndr40 and wake benches integrate with the trapezoidal rule instead of gear, and the wake
run ends at 50.2 clocks instead of 55.2 (design notes, section on transient step control).
Run N, the same pass on a clean clone of commit 3690708 with gear in every bench, ended SIGNOFF
PASS for all six in 2,915 s, and run P, on commit e7b5617 with the same circuits and benches,
gave every figure of run N in 2,892 s; both failed on the CPU gate alone, at 248.4 and 243.8
core-minutes. Run Q gave run N's figures again in every row but residue, sndr, sndr_tt,
power and sndr_40msps. Run K, the same pass on a
clean clone of commit c671142 with the row sndr_woken_mismatch still in it, ended SIGNOFF PASS
for all six in 3,839 s and 303.9 core-minutes, and run M, on commit 5bc87b2 without that row,
in 3,227 s and 257.2 core-minutes; both failed on the CPU gate alone. Run I, the same
pass on a clean clone of commit 32ee8dc before the boosters' current budget changed, ended
SIGNOFF PASS in 2,078 s and 161.3 core-minutes. The
figures of a row with several corners or temperatures are listed in that order, and the margin
is taken from the worst of them.

| Row | Limit | Figure | Margin | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.130 / 0.137 / 0.157 %; ss 0.156 / 0.156 / 0.177 %; ff 0.159 / 0.169 / 0.195 % (0/27/70 °C) | 0.055 % (ff, 70 °C) | extracted | Q, met |
| residue of signoff/mdac_ug.toml (the drawn stage's own row) | ≤ 0.25 % | tt 0.137 %, ss 0.156 %, ff 0.195 % (each corner's own temperature) | 0.055 % (ff) | extracted | Q, met |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | tt 61.28 / 62.03 / 63.52°; ss 60.18 / 61.02 / 62.47°; ff 62.37 / 63.22 / 65.12° | 5.18° (ss, 0 °C) | mixed | Q, met |
| sndr_tt | ≥ 45 dB | 48.43 dB | 3.43 dB | mixed | Q, met |
| sndr | ≥ 43 dB | 48.43 / 46.74 / 49.19 dB | 3.74 dB (ss) | mixed | Q, met |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | 8 clocks | mixed | Q, met |
| pd_current | ≤ 2 µA | 1.54 µA at ff, 70 °C, routed logic as kit cells | 0.46 µA | mixed | Q, met |
| power | ≤ 5 mW | 2.05 mW at tt | 2.95 mW | mixed | Q, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV at tt | 2.16 mV | schematic | Q, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV at tt | 23.4 mV | schematic | Q, met |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | Q, met |
| flow_setup_slack | ≥ 0 ns | 4.61 ns, slow Liberty, 5 % derate | 4.61 ns | routed logic | Q, met |
| flow_hold_slack | ≥ 0 ns | 0.126 ns, fast Liberty, 5 % derate | 0.126 ns | routed logic | Q, met |
| flow_violations | 0 | 0 | | routed logic | Q, met |
| model_sndr (stretch, no limit) and goal model_agreement_db | ≤ 1.5 dB from sndr_tt | 49.60 dB at tt, 1.16 dB from sndr_tt | 0.34 dB | model | Q, met |
| model_enob (stretch) | ≥ 7.3 bits | 7.63 bits at tt, noise estimated | 0.33 bits | model | Q, met |
| model_dnl (own row) | ≤ 0.5 LSB | 0.19 LSB at tt, noise estimated | 0.31 LSB | model | Q, met |
| model_inl (own row) | ≤ 1 LSB | 0.30 LSB at tt, noise estimated | 0.70 LSB | model | Q, met |
| booster_n_recovery (own row, 30 mismatch samples) | ≥ 0.5 V | 1.114 to 1.172 V at tt | 0.614 V | bias extracted, booster schematic | Q, met |
| booster_p_recovery (own row, 30 mismatch samples) | ≥ 0.66 V | 1.122 to 1.171 V at tt | 0.462 V | bias extracted, booster schematic | Q, met |
| sndr_woken_mismatch (own row, 2 mismatch draws, signoff/mismatch.toml, by hand) | ≥ 45 dB | 47.84 / 47.39 dB at tt (draws 1 and 2) | 2.39 dB | mixed | O, met (48.37 / 48.82 dB in runs K and L on stage 1's earlier drawing); outside CI, in signoff/pending |
| sndr_40msps (stretch) | ≥ 40 dB | 32.91 dB at tt | -7.09 dB | mixed | Q, unmet, gates nothing, in signoff/pending |
| clockgen nonoverlap (clockgen's own configuration) | ≥ 0.5 ns | tt 1.215 / 1.223 / 1.226; ss 1.724 / 1.719 / 1.713; ff 0.889 / 0.891 / 0.897 ns | 0.389 ns (ff, 0 °C) | extracted | Q, met |
| clockgen early_lead (own row) | ≥ 0.3 ns | tt 0.512 / 0.518 / 0.526; ss 0.858 / 0.862 / 0.865; ff 0.320 / 0.326 / 0.335 ns | 0.020 ns (ff, 0 °C) | extracted | Q, met |
| clockgen strobe_lead (own row, SO and SE) | > 0 ns | tt 0.181 / 0.176 / 0.169; ss 0.370 / 0.362 / 0.349; ff 0.090 / 0.086 / 0.082 ns | 0.082 ns (ff, 70 °C) | extracted | Q, met |
| clockgen flash_strobe_lead (own row) | > 0 ns | tt 0.245 / 0.243 / 0.240; ss 0.469 / 0.464 / 0.456; ff 0.136 / 0.134 / 0.133 ns | 0.133 ns (ff, 70 °C) | extracted | Q, met |
| bias ready (bias's own configuration) | ≤ 400 ns | tt 257 / 267 / 285; ss 279 / 289 / 306; ff 241 / 251 / 271 ns | 94 ns (ss, 70 °C) | extracted | Q, met |
| ladder tap_error (ladder's own configuration) | ≤ 2 mV | tt 0.43 / 0.53 / 0.70; ss 0.97 / 1.14 / 1.46; ff 0.39 / 0.47 / 0.63 mV | 0.54 mV (ss, 70 °C) | extracted | Q, met |
| fa_dummy input_capacitance (fa_dummy's own configuration) | 258 to 315 fF | 265.9 fF at tt | 7.9 fF (low side) | extracted | Q, met |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | 7.4 Ω | schematic | Q, met |
| ota_gain (own row) | ≥ 66 dB | least 80.4 dB (ss, 70 °C), table below | 14.4 dB | schematic | Q, met |
| ota_gain_typical (own row, ota_gain's typical point alone) | ≥ 66 dB | 87.2 dB at tt, 27 °C | 21.2 dB | schematic | Q, met |
| ota_gain_swing (own row) | ≥ 60 dB | least 74.1 dB (ss, 70 °C) | 14.1 dB | schematic | Q, met |
| ota_gain_small (own row, stage 3–6 OTA) | ≥ 46 dB | least 54.8 dB (ss, 70 °C) | 8.8 dB | schematic | Q, met |

The pm bench opens 28 loops at each point: every stage's differential and common-mode loop and
every booster's differential and common-mode loop. Its least margin is S2's booster_n
differential loop at every point. With the extracted stages, phase 1's operating point had
failed under KLU at ff, 0 and 27 °C, because an amplifying stage has no feedback at DC. The
bench now closes each stage's loop at DC through 10 Gohm from FB to its summing node, and every
point solves (design notes).

Each booster's tail is twice one of its folding sinks, so that a booster whose OTA's cascode
sources have collapsed towards the rail, as they do in a wake-up, drives the cascodes back on
whatever the sinks' mismatch (design notes, section on boosters that held a stage collapsed).
The rows booster_n_recovery and booster_p_recovery hold this over 30 fixed-seed mismatch
samples, and sndr_woken_mismatch holds the SNDR limit at typical for a converter with every
device drawn from the kit's mismatch models, woken by PD, in two draws. That row ran in run K's
cocado.toml and now has a configuration of its own, signoff/mismatch.toml, which `make mismatch`
runs and CI does not, because its two draws would take the CI pass over its CPU gate (table under
Budgets); run L is `make mismatch` on commit a3ed97e, with the same figures as run K, and run O
`make mismatch` on commit 3690708, run N's design (47.84 and 47.39 dB, SIGNOFF PASS, 22 minutes of
wall time and 43 core-minutes). The 13-in-64 record moves by up to
1.5 dB when its sample instants move by 0.1 ns (the plan), so the SNDR figures move by a few
tenths of a dB with any change that shifts the start of a run, and the solver alone moves a
record by up to 0.7 dB (design notes). doc/plots/sndr_spectrum_tt.png is the spectrum of run Q's
sndr_tt record (48.43 dB), the run that `make sndr` makes.

Every locked row, goal and part of the specification is met or built in run Q, and every
configuration ends SIGNOFF PASS. signoff/pending, which CI prints, still lists what is short of
its aim: the stretch row sndr_40msps, which gates nothing, the CPU of the sndr, residue and pm runs
and of the planted model fault against the plan's ceilings, the routed logic's share of the
power-down current against the 0.8 µA that design review row 15 budgets for it, and the row
sndr_woken_mismatch, which runs by hand outside CI.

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
kT/C of the sampling capacitors plus each stage kind's output noise from .noise, 565 µV rms at the
input at tt. The record moves between about 48.4 and 50.6 dB when the sampling instant (0.874 ns
after the middle of the CLK fall) moves by ±25 ps, so the 1.16 dB of agreement rests on that
measured instant. Its parameters hold at tt only (design notes), where every model row is set.
The planted fault fa_cf_unit_left_out (one Cf unit left out of mdac_fa's P side) takes model_dnl
from 0.19 to 1.00 LSB (missing codes), runs N and Q.

| Model figure at tt, runs N and Q | Value |
|---|---|
| SNDR of the sndr_tt record, no noise | 49.60 dB (transistors 48.43 dB in run Q, 48.77 dB in run N) |
| SINAD and ENOB at 9.84 MHz, −1 dBFS, 16,384 samples, noise estimated | 47.67 dB, 7.63 bits |
| largest DNL and INL, sine histogram of 131,072 samples, end-point line | 0.19 LSB, 0.30 LSB |
| sampling delay after the middle of the CLK fall | 0.874 ns |
| stage 1 and 2 gain | 1.0000, 0.9986 |
| stage 3 to 6 gain | 1.983, 1.998, 1.989, 2.010 |
| settling time constants, stages 1 to 6 | 2.34, 1.66, 2.98, 2.53, 2.77, 2.07 ns |

### Logic and flow

The logic (rtl/cocado_logic.sv) is taken through the kit's stock OpenROAD flow by `make flow`
(flow/config.mk, products in build/flow) at the slow and fast Liberty corners, filled with
sg13g2_fill cells only, and `make flow-bench` times the routed logic again in OpenSTA, one corner a
session, with a 5 % derate. Its worst setup slack (4.61 ns at the slow corner) is the 5 ns bound
on PD's path into the synchroniser, and the data paths have 15.62 ns. At 25 ns (40 MS/s) the
slow corner keeps 3.12 ns. The pd bench simulates the routed netlist with its clock tree, port
buffers and fill as kit cells (`make netlist`). The planted fault even_sums_on_rising_edge
(even stages' partial sums on the rising edge of CLKD) gives 546 failures in the logic's bench,
runs N and Q.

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

Every part of every Activ lies within the 20 µm of the kit's latch-up rules (LU.a, LU.b) of a
tie in its own row: layout/rows.py puts a tie in wherever the next device would end more than
14 µm past the last one, and stops the drawing if any part of a slice is more than 19 µm from a
tie along its row, counting no tie of another row. The kit's DRC deck, which signoff runs, flags
only an N+ region with no part within 20 µm of a tie, so it does not show a long slice whose
middle is out of reach. The picture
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
| mdac_ug | 33,910 µm² | 2,076 fF | 0 errors, 172 devices match |
| clockgen | 21,189 µm² | 1,047 fF | 0 errors, 134 devices match |
| bias | 14,436 µm² | 616 fF | 0 errors, 90 devices match |
| ladder | 16,086 µm² | 206 fF | 0 errors, 45 devices match |
| fa_dummy | 1,730 µm² | 127 fF | 0 errors, 28 devices match |
| the five | 87,351 µm² | | |

DRC is the kit's KLayout deck and LVS is Magic and netgen, both run by signoff, in each block's
own configuration and in signoff/mdac_ug.toml (runs N and Q). The planted
layout fault tests/faults/c2_unit_on_c1_plate.patch puts one C2 unit's bottom plate on C1a's net,
and LVS of signoff/mdac_ug.toml catches it.

### OTA at the nine points

ota_ac on the schematic OTA, run K. Gains are DC gains; "at swing" is the lower of the
incremental gains at ±125 mV a side. The boosters' unity-gain frequencies lie above those of the
stage loops (52 to 97 MHz in the pm bench, run K) and below the OTA's own. The last column is the
least V_DS − V_dsat over the devices of the stage 1–2 OTA at both ends of the swing. A negative value means that a device
reaches the edge of triode at the end of the swing, which the gain at swing already includes.

| Point | OTA gain (dB) | at swing (dB) | S3–S6 OTA (dB) | booster_n (dB) | booster_p (dB) | S3–S6 booster_n (dB) | OTA UGF (MHz) | booster UGF n / p (MHz) | least V_DS − V_dsat (mV) |
|---|---|---|---|---|---|---|---|---|---|
| tt, 0 °C | 89.2 | 88.5 | 62.0 | 44.1 | 44.1 | 44.1 | 552 | 400 / 384 | 2 |
| tt, 27 °C | 87.2 | 86.3 | 60.9 | 43.4 | 43.5 | 43.4 | 510 | 374 / 348 | -7 |
| tt, 70 °C | 83.6 | 82.1 | 58.9 | 41.9 | 42.6 | 41.9 | 446 | 333 / 295 | -23 |
| ss, 0 °C | 86.2 | 82.9 | 58.8 | 41.2 | 42.3 | 41.2 | 497 | 395 / 391 | -26 |
| ss, 27 °C | 84.2 | 79.9 | 57.5 | 40.7 | 41.0 | 40.7 | 461 | 369 / 353 | -39 |
| ss, 70 °C | 80.4 | 74.1 | 54.8 | 39.7 | 38.5 | 39.7 | 404 | 330 / 298 | -59 |
| ff, 0 °C | 89.6 | 89.2 | 63.3 | 44.6 | 44.5 | 44.6 | 612 | 401 / 369 | -5 |
| ff, 27 °C | 87.3 | 86.8 | 62.2 | 43.7 | 43.9 | 43.7 | 561 | 374 / 330 | -15 |
| ff, 70 °C | 82.9 | 82.1 | 60.1 | 41.6 | 42.9 | 41.6 | 484 | 329 / 276 | -34 |

### Budgets

| Budget | Value |
|---|---|
| MOSFETs in the analog part (`make count`) | 1,042 of 1,050 (S1, S2 154 each; S3 to S6 120 each; flash 66; clockgen 124; bias 48; ladder 4; S6 dummy 12) |
| Logic, routed by the stock flow on sg13g2_stdcell | 186 cells (43 flip-flops) of 3,522 µm² and 454 fill cells in a 122.3 µm square block of 14,956 µm² (126 cells and 3,028 µm² synthesised alone), run K |
| Latency | the code of a sample taken at a CLK fall is on D after the fourth rising CLKD edge that follows |
| VALID | high after the 32nd clock after PD falls |
| Drawn blocks | 87,351 µm² for the five, table under Drawn blocks, run N; about 0.26 mm² estimated for the whole macro (datasheet) |
| Power by block | datasheet, from the hand-run bench power_split at tt on commit fc46fcd (logic 50.5 µW as routed kit cells, not part of the power row's d_cosim logic) |

CPU of each run in runs Q and I. Every ngspice run is one thread, at most eight ran at once on
the eight cores, so a run's wall time (from its run.log's creation to its run folder's last file)
stands for its CPU, though eight runs at once take about 1.34 times the CPU of one alone
(design notes, section on the CI pass over its CPU gate). The model bench prints its own
children's CPU (bench_cpu_s).

| Bench | Runs in CI | CPU a run, run Q | CPU a run, run I | Ceiling of the plan |
|---|---|---|---|---|
| sndr (74.5 clocks) | 3 | 12.8 to 13.5 min | 14.3 to 14.9 min | 12 min |
| sndr40 | 1 | 10.3 min | 13.8 min | 12 min |
| wake (50.2 clocks; 55.2 in run I) | 3 | 7.0 to 7.5 min | 8.8 to 9.1 min | 10 min |
| sndr_wake (107 clocks, every device with a mismatch draw), `make mismatch` | 2 in run K, none now | 25.3 to 25.8 min in run K | | none; a whole-converter run, as sndr |
| residue (18 clocks), cocado.toml | 9 | 4.0 to 4.7 min | 3.7 to 4.0 min | 4 min |
| residue, mdac_ug.toml | 3 | 3.3 to 3.5 min | 3.7 to 3.8 min | 4 min |
| pm | 9 | 1.4 to 2.1 min | 0.9 to 1.1 min | 2 min |
| pd (routed logic as kit cells) | 1 | 2.9 min | 2.4 min | 8 min |
| model (its four block runs and the model) | 1 | 4.5 min | 3.9 min | |
| offset | 30 | 9 to 16 s | 6 to 13 s | 20 s |
| booster_start | 30 | 1 to 2 s | | |
| ota_ac, switch | 10, 1 | 4 to 7 s | 2 to 4 s | |
| clockgen short deck (clockgen.toml) | 9 | 11 to 23 s | 6 to 12 s | |
| bias deck (bias.toml) | 9 | 6 to 12 s | 2 to 6 s | |
| ladder deck (ladder.toml) | 9 | 2 to 5 s | 1 to 3 s | |
| fa_dummy deck (fa_dummy.toml) | 1 | under 1 s | under 1 s | |
| DRC and LVS of the five blocks | 5 configurations | 10 to 17 s of DRC and 1 to 4 s of LVS a configuration | 6 to 11 s and 1 to 3 s | |
| the stock flow (`make flow`, 8 cores) | 1 | 70 s of CPU by the flow's logs | 48 s | |
| planted fault booster_n_swapped_inputs (ota_ac at tt, 27 °C, row ota_gain_typical) | 1 | 12 s | a few seconds | 3 min |
| planted fault even_sums_on_rising_edge (logic bench) | 1 | 1 s | under 1 s | 3 min |
| planted fault fa_cf_unit_left_out (model bench, row model_dnl) | 1 | 4.0 min | 4.0 min | 3 min |
| planted fault c2_unit_on_c1_plate (make layout, LVS) | 1 | 3 s of wall time | 8 s | 3 min |
| the whole CI pass (`times`) | | 165.8 core-minutes, 34.3 minutes of wall time | 161.3 core-minutes, 34.6 minutes | 200 core-minutes |

The residue, sndr, sndr40 and wake benches integrate with the trapezoidal rule, which takes a
quarter (residue) to a third (whole converter) fewer iterations than gear at the same tolerances
(design notes, section on transient step control). Before that change the pass took 243.8
core-minutes on this machine (run P) and `bash .ci/run` failed on its CPU gate alone, as it did
in runs K, M and N (303.9, 257.2 and 248.4). The sndr runs are still over the plan's
ceiling of 12 minutes a whole-converter run in run Q, and signoff/pending says so. Earlier
attempts at their CPU are recorded in doc/design_notes.md (trtol = 15 and trtol = 10, each of
which stopped an ss run with "timestep too small", and a 5 ns step ceiling in place of the 1 ns
one, which saved nothing), so they stay at trtol = 7 with a 1 ns ceiling. The two sndr_wake draws
of the row sndr_woken_mismatch added 51 core-minutes to run K, and signoff needs two samples or
more for a mismatch row, so the row keeps its two draws in signoff/mismatch.toml, run by hand
(`make mismatch`, still with gear, as in run O), and signoff/pending says so. The planted model
fault reruns the whole model bench, so it takes the bench's time, over the plan's 3-minute
ceiling for a fault. `bash .ci/run` prints its wall time and the CPU of every run it made, and
fails above 200 core-minutes.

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
(`sndr tt: ... power_mw=2.051, sndr_db=48.697, sfdr_db=57.318` on commit c671142, the figures of
run K's run of the same bench, then the rows sndr_tt, sndr and power as met) and writes the spectrum to doc/plots/sndr_spectrum_tt.png. On a
clean clone of commit 84558d4 it took 13 min 13 s, almost all of it one ngspice run.

    bash .ci/run

installs the apt packages make, rsync and patch and the Python packages, then runs `make check`:
the unit tests (201 in about 28 s), the logic's flow, and `signoff run` whole on each
configuration (clockgen, bias, ladder, fa_dummy, mdac_ug and cocado). Each configuration prints
its checks and ends with its verdict, and the run ends with signoff/pending, the wall time and
the CPU of every run. Run Q took 34.3 minutes and 165.8 core-minutes: every configuration ended
SIGNOFF PASS, and the pass passed its CPU gate (table under Budgets). It must be run as root
(apt-get). On two cores we expect about 85 minutes, which has not been tried.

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

The tests (the scripts' unit tests, then `signoff run` whole on each configuration in signoff/
but mismatch.toml):

    make check

The whole converter at tt with every device's mismatch, woken by PD, in two fixed-seed draws
(signoff/mismatch.toml, row sndr_woken_mismatch, about 17 core-minutes a draw at run I's speed),
outside CI:

    make mismatch

The block benches at the crossed corners (fast devices at 1.08 V and at 1.32 V, slow devices
with best-case passives), outside CI:

    make crossed

The power of each block group (benches/power_split.sp, about 7 minutes, by hand):

    signoff sim signoff/cocado.toml power_split --corner tt
