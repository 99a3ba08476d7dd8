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

The blocks, nets and port orders are in doc/blocks.md, the review of the plan in
doc/design_review.rst, and the design failures met so far in doc/design_notes.md.

## Results

Every block that the stage-1 residue bench holds is drawn and simulated from its extraction
(Magic's capacitance, with each device's fingers merged back, see below): stages 1 and 2
(mdac_ug, one cell), the clock generator, the bias network, the ladder and the dummy that loads
S2 and S6. Stages 3 to 6 and the flash are still schematic. The logic rows are Icarus runs. Run G
is `bash .ci/run` with an empty HOME on a clean clone of commit 4d57155 (2026-12-21, 8 cores,
nothing else on the machine), which ran `signoff run` on all six configurations and ended
SIGNOFF PASS for clockgen, bias, ladder, fa_dummy and mdac_ug and SIGNOFF OPEN for cocado, in
1,744 s of wall time and 145.2 core-minutes of CPU. Run H, the same on a clean clone of commit
c0789ea (the layout scripts tidied, every GDS and extraction unchanged), gave every figure below
again, to the last digit, in 1,936 s and 161.2 core-minutes. The figures of a row with several corners or
temperatures are listed in that order, and the margin is taken from the worst of them. Run F,
the landing before, had only stage 1 drawn, and the design notes keep it and run E (schematic)
where a figure is compared.

| Row | Limit | Figure | Margin | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.128 / 0.137 / 0.160 %; ss 0.128 / 0.136 / 0.162 %; ff 0.151 / 0.167 / 0.207 % (0/27/70 °C) | 0.043 % (ff, 70 °C) | extracted | G, met |
| residue of signoff/mdac_ug.toml (the drawn stage's own row) | ≤ 0.25 % | tt 0.137 %, ss 0.128 %, ff 0.207 % (each corner's own temperature) | 0.043 % (ff) | extracted | G, met |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | tt 64.09 / 65.11 / 66.92°; ss 62.88 / 63.99 / 65.84°; ff 65.29 / 66.36 / 68.41° | 7.88° (ss, 0 °C) | extracted | G, met |
| sndr_tt | ≥ 45 dB | 48.40 dB | 3.40 dB | extracted | G, met |
| sndr | ≥ 43 dB | 48.40 / 46.37 / 47.93 dB | 3.37 dB (ss) | extracted | G, met |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | 8 clocks | extracted | G, met |
| pd_current | ≤ 2 µA | 1.28 µA at ff, 70 °C | 0.72 µA | extracted | G, met |
| power | ≤ 5 mW | 2.00 mW at tt | 3.00 mW | extracted | G, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV at tt | 2.16 mV | schematic | G, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV at tt | 23.4 mV | schematic | G, met |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | G, met |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |
| model_sndr and model agreement ≤ 1.5 dB, model_enob (stretch) | | not built | | model | pending |
| sndr_40msps (stretch) | ≥ 40 dB | 33.02 dB at tt | -6.98 dB | extracted | G, unmet, gates nothing |
| clockgen nonoverlap (clockgen's own configuration) | ≥ 0.5 ns | tt 1.215 / 1.223 / 1.226; ss 1.724 / 1.719 / 1.713; ff 0.889 / 0.891 / 0.897 ns | 0.389 ns (ff, 0 °C) | extracted | G, met |
| clockgen early_lead (own row) | ≥ 0.3 ns | tt 0.512 / 0.518 / 0.526; ss 0.858 / 0.862 / 0.865; ff 0.320 / 0.326 / 0.335 ns | 0.020 ns (ff, 0 °C) | extracted | G, met |
| clockgen strobe_lead (own row, SO and SE) | > 0 ns | tt 0.181 / 0.176 / 0.169; ss 0.370 / 0.362 / 0.349; ff 0.090 / 0.086 / 0.082 ns | 0.082 ns (ff, 70 °C) | extracted | G, met |
| clockgen flash_strobe_lead (own row) | > 0 ns | tt 0.245 / 0.243 / 0.240; ss 0.469 / 0.464 / 0.456; ff 0.136 / 0.134 / 0.133 ns | 0.133 ns (ff, 70 °C) | extracted | G, met |
| bias ready (bias's own configuration) | ≤ 400 ns | tt 244 / 253 / 270; ss 266 / 275 / 290; ff 227 / 237 / 255 ns | 110 ns (ss, 70 °C) | extracted | G, met |
| ladder tap_error (ladder's own configuration) | ≤ 2 mV | tt 0.43 / 0.53 / 0.70; ss 0.97 / 1.14 / 1.46; ff 0.39 / 0.47 / 0.63 mV | 0.54 mV (ss, 70 °C) | extracted | G, met |
| fa_dummy input_capacitance (fa_dummy's own configuration) | 258 to 315 fF | 265.9 fF at tt | 7.9 fF (low side) | extracted | G, met |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | 7.4 Ω | schematic | G, met |
| ota_gain (own row) | ≥ 66 dB | least 78.0 dB (ss, 70 °C), table below | 12.0 dB | schematic | G, met |
| ota_gain_typical (own row, ota_gain's typical point alone) | ≥ 66 dB | 83.9 dB at tt, 27 °C | 17.9 dB | schematic | G, met |
| ota_gain_swing (own row) | ≥ 60 dB | least 72.8 dB (ss, 70 °C) | 12.8 dB | schematic | G, met |
| ota_gain_small (own row, stage 3–6 OTA) | ≥ 46 dB | least 54.7 dB (ss, 70 °C) | 8.7 dB | schematic | G, met |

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
(this copy from run E, on the schematic).

Every row that is not met or not built yet is listed in signoff/pending with its reason: the
logic's flow, the model and its agreement goal, two planted faults and the datasheet. The four
new configurations and signoff/mdac_ug.toml end SIGNOFF PASS in run G, and signoff/cocado.toml
ends SIGNOFF OPEN on the pending rows alone.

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
own configuration and in signoff/mdac_ug.toml (run G). The planted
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
| Logic, synthesised on sg13g2_stdcell | 126 cells, 43 flip-flops, 3,028 µm² |
| Latency | the code of a sample taken at a CLK fall is on D after the fourth rising CLKD edge that follows |
| VALID | high after the 32nd clock after PD falls |
| Drawn blocks | 87,351 µm² for the five, table under Drawn blocks, run G |

CPU of each run in runs G and H. Every ngspice run is one thread, at most eight ran at once on the
eight cores, and nothing else of ours ran on the machine, so a run's wall time (its run folder's
first and last files) stands for its CPU. For the sndr, sndr40 and wake runs of run G the
ngspice CPU time, sampled every 5 s, agreed with it within 0.3 minutes. The same work took 11 %
more CPU in run H than in run G, which shows how much the machine alone moves these figures.

| Bench | Runs in CI | CPU a run | Ceiling of the plan |
|---|---|---|---|
| sndr (74.5 clocks) | 3 | 14.3 to 15.4 min | 12 min |
| sndr40 | 1 | 14.8 to 15.4 min | 12 min |
| wake (55 clocks) | 3 | 8.5 to 9.1 min | 10 min |
| residue (18 clocks), cocado.toml | 9 | 2.8 to 4.8 min | 4 min |
| residue, mdac_ug.toml | 3 | 2.8 to 4.2 min | 4 min |
| pm | 9 | 0.7 to 1.1 min | 2 min |
| pd (logic as kit cells) | 1 | 1.9 min | 8 min |
| offset | 30 | 7 to 13 s | 20 s |
| ota_ac, switch | 10, 1 | 2 to 4 s | |
| clockgen short deck (clockgen.toml) | 9 | 8 to 17 s | |
| bias deck (bias.toml) | 9 | 4 to 11 s | |
| ladder deck (ladder.toml) | 9 | 1 to 3 s | |
| fa_dummy deck (fa_dummy.toml) | 1 | under 1 s | |
| DRC, LVS and extraction of the five blocks | 5 configurations | 7 to 12 s of DRC and 1 to 3 s of LVS a configuration | |
| planted fault booster_n_swapped_inputs (ota_ac at tt, 27 °C, row ota_gain_typical) | 1 | 6 s of wall time | 3 min |
| planted fault c2_unit_on_c1_plate (make layout, LVS) | 1 | 6 s of wall time | 3 min |
| the whole CI pass (`times`) | | 145.2 core-minutes and 29.1 minutes of wall time (run G), 161.2 and 32.3 (run H) | 200 core-minutes |

The sndr and sndr40 runs are over their ceiling of 12 minutes. Four attempts at their CPU are
recorded in doc/design_notes.md (trtol = 15, trtol = 10 and the trapezoidal rule, each of which
stopped an ss run with "timestep too small", and a 5 ns step ceiling in place of the 1 ns one,
which saved nothing), so they stay at trtol = 7 with a 1 ns ceiling. The planted booster fault
used to run ota_ac at all nine points, where its operating point took minutes at one of them
(9.9 core-minutes in run F). It now fails the own row ota_gain_typical, which is ota_gain's
typical point alone, so it reruns ota_ac once. The model, the logic's flow and their two faults,
which the next work adds, were estimated at about 26 core-minutes, so the pass is expected near
171 to 187 core-minutes, against an aim of 170 on a quiet machine and the gate of 200. In run H
the slowest residue runs were over their 4-minute ceiling too, by up to 20 %, where run G had
them all under it. `bash .ci/run`
prints its wall time and the CPU of every run it made, and fails above 200 core-minutes.

## Running it

The project needs these tools on PATH: ngspice 45 with d_cosim, Icarus Verilog, Yosys (with
read_slang), KLayout with the kit's PCells, Python 3 with numpy, matplotlib and pytest, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off tool that judges every row. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

The main job, the whole converter at the typical corner, prints SNDR, SFDR and power and writes
the spectrum to doc/plots/sndr_spectrum_tt.png:

    make sndr

The five drawn blocks and their merged extractions (`make all` builds both, with the logic), and
the picture of the five:

    make layout extract
    make layout-plot

The tests (the scripts' unit tests, then `signoff run` whole on each configuration in signoff/:
clockgen, bias, ladder, fa_dummy, mdac_ug and cocado):

    make check

`bash .ci/run` installs what CI needs and runs `make check`.

The block benches at the crossed corners (fast devices at 1.08 V and at 1.32 V, slow devices
with best-case passives), outside CI:

    make crossed
