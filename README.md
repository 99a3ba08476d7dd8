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

RESULTS_TABLE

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
