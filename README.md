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

All figures are from transistor-level ngspice runs of the schematic (no block is drawn yet),
except the logic rows, which are Icarus runs. Run E is `signoff run signoff/cocado.toml` on
commit 0393151 (2026-12-20, 8 cores, 29.4 minutes of wall time). `bash .ci/run` with an empty
HOME on a clean clone of commit 96c71c2 (the same circuits and benches) gave every figure below
again, unchanged, ending SIGNOFF OPEN in 1,805 s of wall time and 155.3 core-minutes of CPU.
The figures of a row with several corners or temperatures are listed in that order, and the
margin is taken from the worst of them.

| Row | Limit | Figure | Margin | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.097 / 0.101 / 0.110 %; ss 0.121 / 0.104 / 0.095 %; ff 0.150 / 0.157 / 0.172 % (0/27/70 °C) | 0.078 % (ff, 70 °C) | schematic | E, met |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | tt 64.0 / 66.3 / 70.0°; ss 62.5 / 65.0 / 69.2°; ff 66.8 / 69.3 / 72.2° | 7.5° (ss, 0 °C) | schematic | E, met |
| sndr_tt | ≥ 45 dB | 48.45 dB (SFDR 57.4 dB) | 3.45 dB | schematic | E, met |
| sndr | ≥ 43 dB | 48.45 / 45.47 / 48.57 dB (SFDR 57.4 / 54.9 / 57.9 dB) | 2.47 dB (ss) | schematic | E, met |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | 8 clocks | schematic | E, met |
| pd_current | ≤ 2 µA | 1.30 µA (VDDA 0.51, VDDD 0.79) at ff, 70 °C | 0.70 µA | schematic | E, met |
| power | ≤ 5 mW | 2.08 mW at tt (ss 1.73, ff 2.48) | 2.92 mW | schematic | E, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV at tt | 2.16 mV | schematic | E, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV at tt | 23.4 mV | schematic | E, met |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | E, met |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |
| model_sndr and model agreement ≤ 1.5 dB, model_enob (stretch) | | not built | | model | pending |
| sndr_40msps (stretch) | ≥ 40 dB | 38.28 dB at tt (SFDR 47.3 dB) | -1.72 dB | schematic | E, unmet, gates nothing |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | 7.4 Ω | schematic | E, met |
| ota_gain (own row) | ≥ 66 dB | least 78.0 dB (ss, 70 °C), table below | 12.0 dB | schematic | E, met |
| ota_gain_swing (own row) | ≥ 60 dB | least 72.7 dB (ss, 70 °C) | 12.7 dB | schematic | E, met |
| ota_gain_small (own row, stage 3–6 OTA) | ≥ 46 dB | least 54.6 dB (ss, 70 °C) | 8.6 dB | schematic | E, met |

The pm bench opens 28 loops at each point: every stage's differential and common-mode loop and
every booster's differential and common-mode loop. In run E its least margin was S1's booster_p
differential loop at eight points and S6's booster_n differential loop at ff, 70 °C.
doc/plots/sndr_spectrum_tt.png is the spectrum of the sndr_tt record, written by `make sndr`
(this copy from run E).

Every row that is not built yet is listed in signoff/pending with its reason: the logic's flow,
the model and its agreement goal, the drawn stage 1, three planted faults and the datasheet.

### OTA at the nine points

ota_ac, run E. Gains are DC gains; "at swing" is the lower of the incremental gains at ±125 mV a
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

CPU of each run, one core each, from run E with up to eight runs sharing the eight cores (the
largest ngspice CPU time of each run, sampled every 5 s). A run takes less with fewer runs
beside it: a tt sndr run with five others on the machine took 799 s.

| Bench | Runs in CI | CPU a run | Ceiling of the plan |
|---|---|---|---|
| sndr (74.5 clocks) | 3 | 15.3 to 16.4 min | 12 min |
| sndr40 | 1 | 14.4 min | 12 min |
| wake (55 clocks) | 3 | 9.2 to 9.8 min | 10 min |
| residue (18 clocks) | 9 | 3.1 to 3.8 min | 4 min |
| pm | 9 | 1.4 to 2.0 min | 2 min |
| pd (logic as kit cells) | 1 | 2.1 min | 8 min |
| offset | 30 | 4 to 11 s | 20 s |
| ota_ac, switch | 9, 2 | 1 to 2 s | |
| planted fault booster_n_swapped_inputs (ota_ac at nine points) | 1 | 5.8 min in all, 4.4 min of it at ff, 0 °C | 3 min |
| the whole pass (`times` of the sign-off) | | 151.1 core-minutes, 29.4 minutes of wall time | 200 core-minutes |

The sndr and sndr40 runs are over their ceiling of 12 minutes. Three attempts at their CPU are
recorded in doc/design_notes.md (trtol = 15, trtol = 10 and the trapezoidal rule, each of which
stopped an ss run with "timestep too small"), so they stay at trtol = 7. The planted fault is over
its ceiling too: with booster_n's inputs swapped, ota_ac's operating point and DC sweeps no
longer converge by Newton alone, and ngspice's gmin, source and transient stepping take up to
4.4 minutes at a point. The fault is still caught by ota_gain at every point. Taking the
stepping away made it slower, because the transient operating point then ran at more points.
`bash .ci/run` prints its wall time and the CPU of every run it made, and fails above 200
core-minutes.

## Running it

The project needs these tools on PATH: ngspice 45 with d_cosim, Icarus Verilog, Yosys (with
read_slang), Python 3 with numpy, matplotlib and pytest, the IHP SG13G2 kit under
$PDK_ROOT, and `signoff`, the sign-off tool that judges every row. Only a run whose last line
reads SIGNOFF PASS is signed off. SIGNOFF OPEN means that everything that failed is on the
pending list, signoff/pending, which CI prints.

The main job, the whole converter at the typical corner, prints SNDR, SFDR and power and writes
the spectrum to doc/plots/sndr_spectrum_tt.png:

    make sndr

The tests (the measuring scripts' unit tests, then `signoff run signoff/cocado.toml` whole):

    make check

`bash .ci/run` installs what CI needs and runs `make check`.

The block benches at the crossed corners (fast devices at 1.08 V and at 1.32 V, slow devices
with best-case passives), outside CI:

    make crossed
