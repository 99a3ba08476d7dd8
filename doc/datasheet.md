# Cocado datasheet

Cocado is an 8-bit, 20 MS/s pipeline ADC hard macro on IHP SG13G2, built from sg13_lv devices
only. It digitises one receive channel of a wearable ultrasound patch, runs from 1.08 to 1.32 V
over 0 to 70 °C, and sleeps under PD between bursts. After PD falls it gives good codes, with
VALID high, within 40 clocks.

The input is sampled by two unity-gain 1.5-bit stages (S1 and S2). In these stages C1 and C2
sample the input while C3 is discharged, and during amplification C2 and C3 sit in feedback
while C1 goes to the reference, which gives a residue of Vin − D·Vref/2 with half the swing of
a flip-around stage. S2 switches half of C1, so its reference step is Vref/4. Four
flip-around 1.5-bit stages (S3 to S6, gain 2, reference Vref/4) and a 2-bit flash follow, and
the logic aligns the decisions and adds them with redundancy:

    code = 126 + 64·D1 + 32·D2 + 16·D3 + 8·D4 + 4·D5 + 2·D6 + F

Each D is −1, 0 or +1, and F counts the flash comparators that are high (0 to 3).

## Block diagram

```
 INP/INN ─► S1 mdac_ug ─► S2 mdac_ug ─► S3 mdac_fa ─► S4 ─► S5 ─► S6 mdac_fa ─► flash (3 comparators)
              │ DH1 DL1      │ DH2 DL2      │ DH3 DL3     │     │      │              │ F0 F1 F2
              └──────────────┴──────────────┴─────────────┴─────┴──────┴──────────────┴──► logic ─► D[7:0], VALID
 REFP/REFN ─► ladder (taps, VCM)      IBIAS, PD ─► bias (VCMI, bias lines)      CLK, PD ─► clockgen ─► phases, strobes, CLKD
```

The clock generator makes two non-overlapping phases from CLK (φ1 while CLK is high), with
early, DAC and strobe copies of each, and CLKD for the logic. The bias network mirrors IBIAS into
every stage and makes the OTA input common mode VCMI from a replica. The ladder divides
REFP − REFN into the comparator thresholds and VCM. PD stops the clock generator while CLK is
low, switches off the bias and the ladder, and resets the logic.

## Pins

| Pin | Direction | Level | Source or load in the benches |
|---|---|---|---|
| INP, INN | analog in | 0.6 V ± 0.25 V each side | 100 Ω a side |
| REFP | analog in | 0.85 V, draws 40.1 µA at tt | 10 Ω |
| REFN | analog in | 0.35 V, returns 46.2 µA at tt | 10 Ω |
| IBIAS | current in | 10 µA into the pin, which sits at 0.46 V at tt | 10 µA source with 10 MΩ in parallel |
| CLK | digital in | 0 to VDDA, 20 MHz, 50 % duty | 50 Ω, 200 ps edges |
| PD | digital in | 0 to VDDA, high for power-down | 50 Ω, 200 ps edges |
| D0 to D7 | digital out | 0 to VDDD, D7 is the MSB | no load |
| VALID | digital out | 0 to VDDD | no load |
| VDDA | supply | 1.08 to 1.32 V | ideal source |
| VDDD | supply | same level as VDDA | ideal source |
| VSS | ground | 0 V | |

The reference currents and the IBIAS level are averages from the power_split run described
under Power by block. D and VALID are driven by the logic's kit cells at the VDDD level.

## Operating conditions

| Parameter | Value |
|---|---|
| Supply VDDA = VDDD | 1.08 to 1.32 V |
| Temperature | 0 to 70 °C |
| Reference | REFP 0.85 V, REFN 0.35 V, so Vref = 0.5 V |
| Input | 0.6 V common mode, full scale ±0.5 V differential (1.0 Vpp), 1 LSB = 3.906 mV |
| Clock | 20 MHz, 50 % duty |
| IBIAS | 10 µA |
| Corners verified | tt (1.2 V, 27 °C), ss (1.08 V, 0 °C, worst-case passives) and ff (1.32 V, 70 °C, best-case passives). The short benches also run at 0, 27 and 70 °C at each corner. |

An ideal converter gives code = floor((Vin/Vref + 1)·128), limited to 0 to 255. For example, a
differential input of +0.18 V gives code 174.

## Timing and latency

S1 samples just after the falling edge of CLK, when its early phase opens the summing-node
switches. The code of that sample is registered on the fourth rising CLKD edge that follows,
3.5 clock periods after the sample, and D changes just after that edge. We therefore read D on
the falling CLK edge, as every bench does. The code read at CLK fall n + 4 belongs to the sample
taken at CLK fall n. CLKD is CLK gated by PD inside the clock generator and is not brought out.

## Results

Every figure below comes from ngspice on transistors unless the From column says otherwise.
The residue bench holds only drawn blocks (S1 and S2 with the clock generator, bias, ladder and
S6 dummy), so its figures are extracted throughout.
Run Q is `bash .ci/run` on a clean clone of commit 1693d57, which runs `signoff run` on every
configuration and ended SIGNOFF PASS for each. Run N is the same pass on commit 3690708, whose
benches integrated with gear instead of the trapezoidal rule. It gave the figures that run Q gave
again in every row but residue, sndr, sndr_tt, power and sndr_40msps. Run K is the same pass on commit c671142, with
stage 1's earlier drawing and the row sndr_woken_mismatch still in it, and runs L and O are
`make mismatch` on commits a3ed97e and 3690708.
In the From column, *mixed* means a whole-converter run in which the five drawn blocks (S1 and
S2, clock generator, bias, ladder, S6 dummy) are simulated from their extraction and S3 to S6
and the flash from their schematics. Figures at several corners or temperatures are listed in
that order.

| Row | Limit | Figure | Corner | From | Run |
|---|---|---|---|---|---|
| residue (stage-1 residue error) | ≤ 0.25 % | tt 0.130 / 0.137 / 0.157 %, ss 0.156 / 0.156 / 0.177 %, ff 0.159 / 0.169 / 0.195 % | tt, ss, ff at 0 / 27 / 70 °C | extracted | Q |
| ota_pm (least phase margin of 28 loops) | ≥ 55° | least 60.18° | ss, 0 °C (all nine points run) | mixed | Q |
| sndr_tt | ≥ 45 dB | 48.43 dB | tt | mixed | Q |
| sndr | ≥ 43 dB | 48.43 / 46.74 / 49.19 dB | tt / ss / ff | mixed | Q |
| wakeup (ready clocks) | ≤ 40 | 32 / 32 / 32 | tt / ss / ff | mixed | Q |
| pd_current | ≤ 2 µA | 1.54 µA (routed logic) | ff, 70 °C | mixed | Q |
| power | ≤ 5 mW | 2.05 mW | tt | mixed | Q |
| comparator_offset (sigma of 30 samples) | ≤ 6 mV | 3.84 mV | tt | schematic | Q |
| comparator_offset_worst | ≤ 31 mV | 7.6 mV | tt | schematic | Q |
| logic_failures, logic_reset_unknowns | 0, 0 | 0, 0 | | RTL (Icarus) | Q |
| flow_setup_slack | ≥ 0 ns | 4.61 ns | slow Liberty, 5 % derate | routed logic (OpenROAD) | Q |
| flow_hold_slack | ≥ 0 ns | 0.126 ns | fast Liberty, 5 % derate | routed logic (OpenROAD) | Q |
| flow_violations | 0 | 0 | | routed logic (OpenROAD) | Q |
| model_sndr, agreement with sndr_tt | within 1.5 dB | 49.60 dB, 1.16 dB from sndr_tt | tt | model | Q |
| model_enob (stretch) | ≥ 7.3 bits | 7.63 bits | tt | model, noise estimated | Q |
| model_dnl (own row) | ≤ 0.5 LSB | 0.19 LSB | tt | model, noise estimated | Q |
| model_inl (own row) | ≤ 1 LSB | 0.30 LSB | tt | model, noise estimated | Q |
| SNDR with mismatch, woken by PD (own row sndr_woken_mismatch, by hand) | ≥ 45 dB | 47.84 / 47.39 dB, two fixed-seed draws of every device | tt | mixed | O |
| booster recovery, 30 mismatch samples (own rows) | ≥ 0.5 V (booster_n), ≥ 0.66 V (booster_p) of cascode gate drive | 1.114 V, 1.122 V least | tt | bias extracted, boosters schematic | Q |
| sndr_40msps (stretch) | ≥ 40 dB | 32.91 dB, not met | tt | mixed | Q |

The power row counts VDDA, VDDD and the reference pins over 64 clocks of the SNDR record. The
logic runs in ngspice's d_cosim there and draws nothing from VDDD, so that row holds no logic
power. The transistor figure for the logic is in the next section.

The drawn blocks have rows of their own, each run on the block's own bench in its own
configuration.

| Row | Limit | Figure (tt / ss / ff, worst temperature) | From | Run |
|---|---|---|---|---|
| clockgen non-overlap | ≥ 0.5 ns | 1.215 / 1.713 / 0.889 ns | extracted | Q |
| clockgen early lead | ≥ 0.3 ns | 0.512 / 0.858 / 0.320 ns | extracted | Q |
| clockgen strobe lead | > 0 ns | 0.169 / 0.349 / 0.082 ns | extracted | Q |
| clockgen flash strobe lead | > 0 ns | 0.240 / 0.456 / 0.133 ns | extracted | Q |
| bias ready after PD falls | ≤ 400 ns | 285 / 306 / 271 ns | extracted | Q |
| ladder tap error | ≤ 2 mV | 0.70 / 1.46 / 0.63 mV | extracted | Q |
| fa_dummy input capacitance | 258 to 315 fF | 265.9 fF at tt | extracted | Q |
| input switch on-resistance | ≤ 500 Ω | 492.6 Ω at ss, 0 °C | schematic | Q |
| OTA DC gain, stage 1 and 2 | ≥ 66 dB | least 80.4 dB (ss, 70 °C) | schematic | Q |

## Behavioural model

The model (model/, `make model`) rebuilds the converter from block runs that its own bench
makes at the corner: a 14-clock transient of the whole analog core with DC levels and two
ramps at the input, a ladder deck with every comparator on its tap, and .noise runs of a
unity-gain and a flip-around stage held in amplification. From these it takes each stage's
gain, reference step, offset and settling time constant, the comparator thresholds and the
sampling instant, which falls 0.874 ns after the middle of the CLK fall, input network
included. It then converts the sndr_tt record's 64 samples from the same stimulus file
(benches/sndr_stimulus.inc), without noise or random mismatch, and gives 49.60 dB against the
transistors' 48.43 dB (run Q). A shift of 25 ps in the sampling instant moves this record between
about 48.4 and 50.6 dB, so the agreement depends on that measured instant.

For ENOB, DNL and INL it adds one fixed draw of capacitor mismatch (the kit's cap_cmim
matching, unit by unit) and comparator offset (the input pairs' threshold matching), and
Gaussian noise. The noise is an estimate: kT/C of each stage's sampling capacitors plus the
output noise of each stage kind from .noise in its amplification state, 565 µV rms referred to
the input at tt (the plan's budget was 0.65 mV). ngspice has no periodic noise analysis, so a
clocked circuit's noise can only be estimated this way.

| Figure (model, tt, run N) | Value | Record |
|---|---|---|
| SNDR, sndr_tt record, no noise | 49.60 dB | 64 samples, 13 cycles |
| SNDR at 9.84 MHz, with the noise estimate | 47.67 dB | 16,384 samples, bin 8,061, −1 dBFS |
| ENOB = (SINAD − 1.76)/6.02 | 7.63 bits | same |
| largest DNL, end-point line | 0.19 LSB | sine histogram of 131,072 samples at 1.05 of full scale |
| largest INL, end-point line | 0.30 LSB | same |
| stage 1 gain, reference step | 1.0000, 249.8 mV | core run |
| stage 2 gain, reference step | 0.9986, 124.7 mV | core run |
| stages 3 to 6 gain | 1.983 to 2.010 | core run |
| settling time constant, stages 1 to 6 | 1.7 to 3.0 ns | core run |

ENOB is taken with no correction to full scale, so an ideal 8-bit quantiser gives about 7.8
bits on this record.

## Power by block

Each block group has its own supply in benches/power_split.sp, which holds the whole converter
at tt with the sndr bench's sources and presets and the routed logic as kit cells, so that the
logic's power is a transistor figure too. The figures are averages over clocks 4 to 12 of
`signoff sim signoff/cocado.toml power_split --corner tt` on commit fc46fcd, and the two halves
of that window agree within 0.5 %.

| Block group | Supply | Power (µW) | Share |
|---|---|---|---|
| S1 (mdac_ug) | VDDA | 349.9 | 16.6 % |
| S2 (mdac_ug) | VDDA | 354.6 | 16.8 % |
| S3 to S6 (mdac_fa, 211.1 µW each) | VDDA | 844.4 | 40.1 % |
| Clock generator | VDDA | 273.9 | 13.0 % |
| Bias | VDDA | 199.8 | 9.5 % |
| Ladder and reference | VDDA, REFP, REFN | 17.9 | 0.8 % |
| Flash comparators and S6 dummy | VDDA | 17.3 | 0.8 % |
| Logic (routed, kit cells) | VDDD | 50.5 | 2.4 % |
| Total | | 2,108.2 | |

The ladder's own VDDA draw (its PD switch drivers) is under 1 nW, so its line is the power
delivered by the reference pins. The analog part alone comes to 2,057.7 µW, which agrees within
0.5 % with the power row's 2.05 mW. The logic adds 50.5 µW, most of it in the clock tree and
the 43 flip-flops. The synthesised netlist without the flow's clock tree and port buffers drew
35.9 µW in the same bench (commit c0789ea). The 10 µA into IBIAS (about 4.6 µW) is bench power
and is counted in neither figure.

## Wake-up

The converter is woken by PD as follows.

1. PD must be held high, with CLK running, for at least two CLK periods after the supplies are
   up, so that the logic's wake counter starts from reset and the clock generator parks. Without
   this VALID can rise before the analog part has settled.
2. PD falls. It may fall at any point of CLK, because the clock generator restarts only while
   CLK is low, so no phase is cut short.
3. The bias lines settle within 1 % of their levels in less than 400 ns (241 to 306 ns over the
   nine corner and temperature points, bias row, run N).
4. VALID rises after the 32nd rising CLK edge that follows PD falling.
5. Every code from VALID on is within 2 LSB of the settled code, at every corner (wakeup row,
   32 clocks at tt, ss and ff, run N).

The wake bench starts from the worst case the specification names: every CMFB capacitor and
control node discharged and a DC input of +0.18 V differential. At tt the codes are already
within 2 LSB of 174 from clock 7, so VALID sets the figure. The plot comes from
`signoff sim signoff/cocado.toml wake --corner tt` on commit c671142, followed by
`python3 scripts/plot_wake.py`.

![Wake-up at tt](plots/wake_tt.png)

In power-down the converter draws 1.54 µA from both supplies at ff, 70 °C with CLK running, the
routed logic included (pd row, run N). D and VALID are held low.

## Area

The five drawn blocks are placed from the kit's PCells by scripts in layout/, pass DRC and LVS
in their own configurations, and their areas are signoff's CELL.area_um2 in run N.

| Block | Instances | Area each (µm²) | Width × height (µm) |
|---|---|---|---|
| mdac_ug (S1, S2) | 2 | 33,910 | 140.9 × 240.6 |
| clockgen | 1 | 21,189 | 112.5 × 188.3 |
| bias | 1 | 14,436 | 104.9 × 137.6 |
| ladder | 1 | 16,086 | 127.3 × 126.3 |
| fa_dummy | 1 | 1,730 | 23.8 × 72.8 |

The whole macro is not drawn yet, so its area is an estimate of about 0.26 mm², made as
follows.

| Part | Area (µm²) | Method |
|---|---|---|
| Drawn blocks, as instantiated | 121,261 | the table above, mdac_ug twice |
| S3 to S6 | 73,800 | 18,450 each, scaled from mdac_ug |
| Flash | 6,500 | scaled from mdac_ug |
| Logic | 14,956 | the routed block of the stock flow (122.3 µm square, 186 cells of 3,522 µm² and 454 fill cells), run N |
| Top-level routing | 43,300 | 20 % of the blocks |
| Total | 259,800 | estimate |

In mdac_ug the capacitor band on top takes 5,804 µm² and the MOSFET rows with their channels
take 28,106 µm². We scaled the rows by gate-pitch content, the sum over every device of its
fingers times (L + 0.6 µm), which is 393.6 µm in mdac_ug, 208.8 µm in mdac_fa and 30.4 µm in a
comparator. The capacitor band was scaled by MIM area (861.8 µm² in mdac_ug, 525.7 µm² in
mdac_fa). The same row scaling gives 14,000 µm² for the drawn clock generator (21,189 µm²) and
12,500 µm² for the drawn bias (14,436 µm²), so it reads 13 to 34 % low on those blocks. The
routing allowance holds about 35 phase, bias and tap trunks of 600 µm along the stages at a 2 µm
pitch. Only the logic's figure is a layout, and the scaling may read S3 to S6 and the flash 13
to 34 % low.

![The five drawn blocks at one scale](plots/drawn_blocks.png)

`make layout-plot` writes this picture.

## Curves

The transistor spectrum of the sndr_tt record (48.43 dB SNDR, 57.48 dB SFDR) is below, from
run Q's sndr run at tt, the run that `make sndr` makes.

![Spectrum of the 64-code record at tt](plots/sndr_spectrum_tt.png)

The model's long spectrum at 9.84 MHz, with the noise estimate and one mismatch draw, and its
DNL and INL from the sine histogram (`make model`; these are run N's model run at tt):

![Model spectrum at 9.84 MHz](plots/model_spectrum.png)

![Model DNL and INL](plots/model_dnl_inl.png)

The stage-1 residue transfer, the extracted stage's residue at the end of amplification for the
DC levels of the model's core run, against the model's line:

![Stage-1 residue transfer at tt](plots/stage1_residue.png)

## Estimates

ngspice's devices make no noise in a transient run, so every transistor SNDR above is
noiseless. The model adds noise from .noise runs of the blocks for its ENOB and long spectra,
and that noise is an estimate. The area of S3 to S6, the flash, the routed logic and the
top-level routing is an estimate too, as described under Area. The whole-converter runs use
reltol = 1e-3 and the trapezoidal rule. Against runs at reltol = 1e-4 this moved one to three
codes of the 64-code record by one LSB, which is up to about 0.7 dB of solver error on SNDR.
