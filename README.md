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

Stages 1 and 2 are the drawn mdac_ug, simulated from its extraction (Magic's capacitance, with
each device's fingers merged back, see below). S2 is the same cell as S1, so it is simulated
extracted too. Every other block is still its schematic. The logic rows are Icarus runs. Run F is
`signoff run signoff/mdac_ug.toml` and then `signoff run signoff/cocado.toml` on commit 872e200
(2026-12-20, 8 cores, 4.2 and 38.5 minutes of wall time, with other runs on the machine during
the second). `bash .ci/run` with an empty HOME on a clean clone of commit af0b9ba (the same circuits,
layout and benches) gave every figure below again, unchanged, ending SIGNOFF OPEN for both
configurations in 1,862 s of wall time and 145.9 core-minutes of CPU, with nothing else on the
machine. The figures of a row with
several corners or temperatures are listed in that order, and the margin is taken from the
worst of them. Run E, on the schematic, is kept in the design notes where a figure is compared.

| Row | Limit | Figure | Margin | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.136 / 0.145 / 0.167 %; ss 0.127 / 0.132 / 0.156 %; ff 0.166 / 0.183 / 0.222 % (0/27/70 °C) | 0.028 % (ff, 70 °C) | S1, S2 extracted | F, met |
| residue of signoff/mdac_ug.toml (the drawn stage's own row) | ≤ 0.25 % | tt 0.145 %, ss 0.127 %, ff 0.222 % (each corner's own temperature) | 0.028 % (ff) | S1, S2 extracted; clock generator, bias, ladder and S2's load schematic | F, met, open (see below) |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | tt 64.1 / 65.1 / 66.9°; ss 62.9 / 64.0 / 65.8°; ff not measured / not measured / 68.4° | 7.9° (ss, 0 °C) at the seven points measured | S1, S2 extracted | F, open: ff, 0 and 27 °C not measured |
| sndr_tt | ≥ 45 dB | 48.80 dB (SFDR 57.4 dB) | 3.80 dB | S1, S2 extracted | F, met |
| sndr | ≥ 43 dB | 48.80 / 47.45 / 48.39 dB (SFDR 57.4 / 57.9 / 57.0 dB) | 4.45 dB (ss) | S1, S2 extracted | F, met |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | 8 clocks | S1, S2 extracted | F, met |
| pd_current | ≤ 2 µA | 1.29 µA (VDDA 0.49, VDDD 0.79) at ff, 70 °C | 0.71 µA | S1, S2 extracted | F, met |
| power | ≤ 5 mW | 1.94 mW at tt (ss 1.59, ff 2.34) | 3.06 mW | S1, S2 extracted | F, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV at tt | 2.16 mV | schematic | F, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV at tt | 23.4 mV | schematic | F, met |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | F, met |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |
| model_sndr and model agreement ≤ 1.5 dB, model_enob (stretch) | | not built | | model | pending |
| sndr_40msps (stretch) | ≥ 40 dB | 34.88 dB at tt (SFDR 39.9 dB) | -5.12 dB | S1, S2 extracted | F, unmet, gates nothing |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | 7.4 Ω | schematic | F, met |
| ota_gain (own row) | ≥ 66 dB | least 78.0 dB (ss, 70 °C), table below | 12.0 dB | schematic | F, met |
| ota_gain_swing (own row) | ≥ 60 dB | least 72.7 dB (ss, 70 °C) | 12.7 dB | schematic | F, met |
| ota_gain_small (own row, stage 3–6 OTA) | ≥ 46 dB | least 54.6 dB (ss, 70 °C) | 8.6 dB | schematic | F, met |

The pm bench opens 28 loops at each point: every stage's differential and common-mode loop and
every booster's differential and common-mode loop. In run F its least margin was S2's booster_n
differential loop at every point measured. At ff, 0 and 27 °C ngspice's KLU solver fails the
operating point of phase 1 with the extracted stages, and the sparse solver that managed it on
the schematic is six to eight times over the bench's CPU ceiling, so ota_pm stays open (three
attempts in doc/design_notes.md). sndr_40msps fell from 38.3 dB on the schematic to 34.9 dB.
doc/plots/sndr_spectrum_tt.png is the spectrum of the sndr_tt record, written by `make sndr`
(this copy from run E, on the schematic).

Every row that is not met or not built yet is listed in signoff/pending with its reason: the
logic's flow, the model and its agreement goal, ota_pm at the two ff points, the drawn stage's
own residue row, two planted faults and the datasheet. signoff/mdac_ug.toml ends SIGNOFF OPEN:
its residue is met on the extracted stage at all three corners, but its bench also holds the
clock generator, bias, ladder and S2's dummy load, which are not drawn, and signoff counts such a
figure as met on the schematic.

### Stage 1 layout

layout/mdac_ug.py draws mdac_ug with KLayout from the kit's PCells, one at a time, and writes
build/gds/mdac_ug.gds (`make layout`, never committed). The MOSFETs stand in six rows, NMOS and
PMOS apart, under the capacitor array: the comparators at the bottom, then the sampling,
feedback and DAC switches, then the OTA with its boosters and the CMFB switches next to the
array. Every source or drain strip rises on Metal2 to a Metal3 track in the channel above its
row, every gate bar falls to a track in the channel below, and a Metal4 trunk joins a net's
tracks. The connections are read from the schematic. The P and N halves are mirrored, and so are
the trunks of mirrored nets. The summing nodes run straight down from the array to the input
pair's gates, with empty tracks and quiet nets beside them and no other trunk within 8 µm.

| Part | Drawn as |
|---|---|
| C1a, C1b, C2, C3, both sides | one array of 6 × 5 units of 50 fF with a ring of 18 dummies on VSS; columns 0 and 3 of the active 4 × 3 are the P side, 1 and 2 the N side, each capacitor's centroid on the array's centre |
| top plates | one TopMetal2 strip over each active column, TopVia2 on every plate |
| OTA input pair | common-centroid ABBA about the split tail |
| cascodes, loads, boosters | mirrored, each beside its booster; the booster input pairs are not interdigitated (design notes) |
| comparators | mirrored, XCh left and XCl right |
| CMFB and booster_p load capacitors | beside the array |
| ties | ptap1 and ntap1 at both ends of every row and at most 14 µm apart |

| Figure | Value | From |
|---|---|---|
| mdac_ug.area_um2 (signoff) | 33,910 µm² (140.0 × 241.1 µm drawn) | run F |
| wiring capacitance (mdac_ug.wiring_fF) | 2,049 fF | run F |
| DRC (kit's KLayout deck), LVS (Magic and netgen) | 0 errors, match | run F, both configurations |

doc/plots/mdac_ug_layout.png is the drawn stage (`make layout-plot`). Magic extracts every
finger as a device, 537 MOSFETs a stage against the schematic's 154, and
scripts/merge_fingers.py merges each device's fingers back into one with their areas and
perimeters summed (`make extract`, build/extracted/mdac_ug.merged.spice). signoff checks that
this netlist matches the schematic and holds Magic's capacitance, and both configurations
simulate it. The drawn cell dropped its estimated wire loads, and the loads that the shared
child cells (OTA, boosters, comparator) carried moved to their schematic users, mdac_fa and the
flash. The planted layout fault tests/faults/c2_unit_on_c1_plate.patch puts one C2 unit's bottom
plate on C1a's net, and LVS of signoff/mdac_ug.toml catches it.

### OTA at the nine points

ota_ac on the schematic OTA, run E (run F gave the same gains). Gains are DC gains; "at swing" is the lower of the incremental gains at ±125 mV a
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
| Stage 1 drawn (mdac_ug.area_um2) | 33,910 µm², run F; the other blocks are not drawn yet |

CPU of each run, one core each, from run F with up to eight runs sharing the eight cores and
other work on the machine during the cocado configuration (the largest ngspice CPU time of each
run, sampled every 5 s).

| Bench | Runs in CI | CPU a run | Ceiling of the plan |
|---|---|---|---|
| sndr (74.5 clocks) | 3 | 17.0 to 17.5 min | 12 min |
| sndr40 | 1 | 16.1 min | 12 min |
| wake (55 clocks) | 3 | 10.4 to 10.8 min | 10 min |
| residue (18 clocks) | 9, and 3 in mdac_ug.toml | 3.3 to 4.3 min | 4 min |
| pm | 9 | 0.9 to 1.6 min | 2 min |
| pd (logic as kit cells) | 1 | 2.1 min | 8 min |
| offset | 30 | 6 to 12 s | 20 s |
| ota_ac, switch | 9, 2 | 1 to 2 s | |
| planted fault booster_n_swapped_inputs (ota_ac at nine points) | 1 | 9.9 min in all, 6.5 min of it at one point | 3 min |
| planted fault c2_unit_on_c1_plate (make layout, LVS) | 1 | 5 s of wall time | 3 min |
| both sign-off runs (`times`) | | 175.9 core-minutes, 42.6 minutes of wall time (the CI pass on af0b9ba alone: 145.9 core-minutes, 31.0 minutes) | 200 core-minutes |

The sndr and sndr40 runs are over their ceiling of 12 minutes. Three attempts at their CPU are
recorded in doc/design_notes.md (trtol = 15, trtol = 10 and the trapezoidal rule, each of which
stopped an ss run with "timestep too small"), so they stay at trtol = 7. In run F the wake runs
and the slowest residue run were over their ceilings too, by 4 to 8 %, with more than eight
simulations on the machine at times. The planted fault is over its ceiling as well: with
booster_n's inputs swapped, ota_ac's operating point and DC sweeps no longer converge by Newton
alone, and ngspice's gmin, source and transient stepping take minutes at a point. The fault is
still caught by ota_gain at every point. `bash .ci/run` prints its wall time and the CPU of every
run it made, and fails above 200 core-minutes.

## Running it

The project needs these tools on PATH: ngspice 45 with d_cosim, Icarus Verilog, Yosys (with
read_slang), KLayout with the kit's PCells, Python 3 with numpy, matplotlib and pytest, the IHP
SG13G2 kit under $PDK_ROOT, and `signoff`, the sign-off tool that judges every row. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

The main job, the whole converter at the typical corner, prints SNDR, SFDR and power and writes
the spectrum to doc/plots/sndr_spectrum_tt.png:

    make sndr

The drawn stage 1 and its merged extraction (`make all` builds both, with the logic):

    make layout extract

The tests (the scripts' unit tests, then `signoff run signoff/mdac_ug.toml` and
`signoff run signoff/cocado.toml` whole):

    make check

`bash .ci/run` installs what CI needs and runs `make check`.

The block benches at the crossed corners (fast devices at 1.08 V and at 1.32 V, slow devices
with best-case passives), outside CI:

    make crossed
