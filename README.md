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
except the logic rows, which are Icarus runs. Run A is `signoff run signoff/cocado.toml` on
commit b52c757 (2026-12-20, 8 cores, 39 minutes of wall time), which CI repeats on every
landing. `bash .ci/run` on a clean clone of commit c9becce (the same circuits and benches)
gave every figure below again, unchanged, ending SIGNOFF OPEN in 2,382 s of wall time. The figures of a row with several corners or temperatures are listed in that order.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | 1.45 / 1.97 / 3.10 % (0/27/70 °C); ss 1.40 / 1.76 / 2.78 %; ff 2.86 / 3.17 / 5.71 % | tt, ss, ff | schematic | A, unmet |
| ota_pm (least phase margin) | ≥ 55° | no figure: the pm bench times out | tt, ss, ff | schematic | A, unmet |
| sndr_tt | ≥ 45 dB | 38.3 dB (SFDR 43.2 dB) | tt | schematic | A, unmet |
| sndr | ≥ 43 dB | 38.3 / 32.9 / 29.0 dB | tt / ss / ff | schematic | A, unmet |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | tt / ss / ff | schematic | A, met |
| pd_current | ≤ 2 µA | 2.21 µA | ff, 70 °C | schematic, logic as kit cells | A, unmet |
| power | ≤ 5 mW | 1.60 mW (ss 1.34, ff 1.91) | tt | schematic | A, met |
| comparator_offset (sigma of 30) | ≤ 6 mV | 3.84 mV | tt | schematic, mismatch | A, met |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV | tt | schematic, mismatch | A, met |
| logic_failures | 0 | 0 | none (Icarus) | RTL | A, met |
| logic_reset_unknowns | 0 | 0 | none (Icarus) | RTL | A, met |
| flow_setup_slack, flow_hold_slack, flow_violations | ≥ 0 ns, ≥ 0 ns, 0 | not built | | | pending |
| model_sndr, model agreement ≤ 1.5 dB | | not built | | | pending |
| model_enob (stretch) | ≥ 7.3 bits | not built | | | pending |
| sndr_40msps (stretch) | ≥ 40 dB | 35.0 dB | tt | schematic | A, unmet, gates nothing |
| input_switch_ron (own row) | ≤ 500 Ω | 492.6 Ω | ss, 0 °C | schematic | A, met |

doc/plots/sndr_spectrum_tt.png is the spectrum of the sndr_tt record, written by `make sndr`
(this copy from the clean-clone CI run). Its largest spur is the third harmonic, folded to
bin 25.

Every unmet row and every part not built yet is listed in signoff/pending with its reason. The
main shortfall is the OTA: its open-loop gain is about 46 dB against the 60 dB of the plan, so
the stage-1 and stage-2 residues are 2 to 3 % small, which costs SNDR at every threshold of the
two unity-gain stages (doc/design_notes.md has the three attempts and the next step).

| Budget | Value |
|---|---|
| MOSFETs in the analog part (`make count`) | 872 (S1, S2 134 each; S3 to S6 110 each; flash 66; clockgen 74; bias 16; ladder 4; S6 dummy 4) |
| Logic, synthesised on sg13g2_stdcell | 118 cells, 55 flip-flops, 3,351 µm² |
| Latency | the code of a sample taken at a CLK fall is on D after the 4th rising CLKD edge that follows |
| VALID | high after the 32nd clock after PD falls |

CPU time of each bench, one core each, from run A with eight runs sharing the machine:

| Bench | Runs in CI | CPU time a run |
|---|---|---|
| sndr (76 clocks) | 3 | about 19 minutes |
| sndr40 | 1 | about 23 minutes |
| wake (55 clocks) | 3 | about 15 minutes |
| pd (logic as kit cells) | 1 | about 14 minutes |
| residue (15 clocks) | 9 | about 6 minutes |
| pm | 9 | capped at 5 minutes (times out) |
| offset | 30 | about 13 s |
| switch, logic | 1 each | seconds |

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
