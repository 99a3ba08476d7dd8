# Cocado blocks and signals

Cocado is built from the leaf cells in cells/, one subcircuit a file, tied together by
cocado_core (the analog top) and by cocado (cocado_core plus the logic). This page fixes the
nets and port orders that the cells share, so that each cell can be designed on its own.

## Levels

| Net | Level | Source |
|---|---|---|
| VDDA, VSS | 1.08 to 1.32 V, 0 V | analog supply |
| VDDD | same as VDDA | logic supply (kit cells in the pd bench) |
| REFP, REFN | 0.85 V, 0.35 V | bench, 10 Ω a pin |
| INP, INN | 0.6 V ± 0.25 V each side | bench, 100 Ω a side |
| VCM | (REFP + REFN)/2 = 0.6 V, ladder tap 16 | ladder |
| VCMI | OTA input common mode, about 0.48 to 0.62 V over the corners, from a replica of the OTA input device on its tail | bias |
| T12 T14 T15 T16 T17 T18 T20 | REFN + k/32 · (REFP − REFN) | ladder |
| IBIAS | 10 µA into the macro | bench, 10 MΩ shunt |
| CLK, PD | 0 to VDDA, 200 ps edges | bench, 50 Ω |

Full scale is ±0.5 V differential and one LSB is 3.906 mV.

## Clock phases

CLK is 20 MHz. Every phase is a VDDA-level signal made by clockgen, with its complement
(suffix B) for the transmission gates.

| Net | Meaning |
|---|---|
| P1, P1B | φ1, high while CLK is high, non-overlapping with φ2 by 0.5 to 2 ns |
| P1E, P1EB | early φ1, rises with P1 and falls 0.3 to 1 ns before it |
| P1D, P1DB | DAC phase of φ1, rises once the decisions strobed at the start of φ1 are ready (about 2.5 ns after P1) and falls with P1 |
| P2, P2B, P2E, P2EB, P2D, P2DB | the same for φ2 (CLK low) |
| SO | strobe of S1, S3 and S5, rises at the fall of P1E, ahead of P1's fall, and falls as P1E rises |
| SE | strobe of S2, S4 and S6, rises at the fall of P2E, ahead of P2's fall, and falls as P2E rises |
| FS | strobe of the flash, as SO with a third of its load |
| CLKD | CLK gated by PD, for the logic |

In PD every phase, early phase, DAC phase and strobe is low (complements high) and CLKD is low.
The PD gate acts only while CLK is low, so no phase is ever cut short.

Odd stages sample in φ1 and amplify in φ2, even stages sample in φ2 and amplify in φ1. In an
mdac the sampling phase is called PS, its early copy PSE, the amplification phase PA and its
DAC phase PAD.

| Stage | PS | PSE | PA | PAD | STROBE |
|---|---|---|---|---|---|
| S1, S3, S5 | P1 | P1E | P2 | P2D | SO |
| S2, S4, S6 | P2 | P2E | P1 | P1D | SE |
| flash | | | | | FS |

## Decisions

Each stage has two comparators, H with threshold +th and L with threshold −th. DH is high when
the stage input is above +th, DL is high when it is above −th.

| DH | DL | D |
|---|---|---|
| 1 | 1 | +1 |
| 0 | 1 | 0 |
| 0 | 0 | −1 |
| 1 | 0 | 0 (bubble, absorbed by redundancy) |

The flash gives three bits F0, F1, F2 (input above −62.5, 0 and +62.5 mV), and F is their count
of ones. The corrected output is

    code = 126 + 64·D1 + 32·D2 + 16·D3 + 8·D4 + 4·D5 + 2·D6 + F

| Stage | TAPP | TAPN | threshold |
|---|---|---|---|
| S1 | T20 | T12 | ±125 mV |
| S2 | T18 | T14 | ±62.5 mV |
| S3 to S6 | T17 | T15 | ±31.25 mV |
| flash F0, F1, F2 | T14/T18, T16/T16, T18/T14 | | −62.5, 0, +62.5 mV |

## Port orders

| Cell | Ports |
|---|---|
| tgate | A B EN ENB VDDA VSS (parameters wn wp l ngn ngp) |
| comparator | INP INN REFP REFN STROBE Q QB VDDA VSS (Q high when INP − INN > REFP − REFN) |
| ota | INP INN OUTP OUTN CMI VBN NGP NGN NSP NSN PGP PGN PSP PSN VDDA VSS (parameter size: 1 in stages 1 and 2, 0.5 in stages 3 to 6) |
| booster_n | SP SN GP GN VSET VBP VBN VBNC VDDA VSS |
| booster_p | SP SN GP GN VSET VBN VBP VBPC VDDA VSS |
| cmfb | OUTP OUTN CMO VCM VBP PA PAB PS PSB PD VDDA VSS |
| mdac_ug | INP INN OUTP OUTN FBP FBN CMO CMI BNOP BNON BNIP BNIN BPOP BPON BPIP BPIN REFP REFN REFBP REFBN VCM VCMI TAPP TAPN PS PSB PSE PSEB PA PAB PAD PADB STROBE VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC PD DH DL VDDA VSS |
| mdac_fa | INP INN OUTP OUTN FBP FBN CMO CMI BNOP BNON BNIP BNIN REFP REFN VCM VCMI TAPP TAPN PS PSB PSE PSEB PA PAB PAD PADB STROBE VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH DL VDDA VSS |
| clockgen | CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB SO SE FS CLKD VDDA VSS |
| bias | IBIAS PD VBN VBPC VBP VCMI VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC VDDA VSS |
| ladder | REFP REFN PD T12 T14 T15 T16 T17 T18 T20 VCM VDDA VSS |
| cocado_core | INP INN REFP REFN IBIAS CLK PD DH1 DL1 DH2 DL2 DH3 DL3 DH4 DL4 DH5 DL5 DH6 DL6 F0 F1 F2 CLKD VDDA VSS |
| cocado | INP INN REFP REFN IBIAS CLK PD D0 D1 D2 D3 D4 D5 D6 D7 VALID VDDA VDDD VSS |
| cocado_logic_cells | CLKD PD DH1 DH2 DH3 DH4 DH5 DH6 DL1 DL2 DL3 DL4 DL5 DL6 F0 F1 F2 D0 D1 D2 D3 D4 D5 D6 D7 VALID VDDD VSS |

OUTP/OUTN is the OTA output, which drives the next stage. FBP/FBN is where C2 and C3 (or Cf)
return during amplification. CMO is the CMFB output and CMI the OTA's common-mode control input.
BNOP and BNON are booster_n's outputs, and BNIP and BNIN the OTA's NMOS cascode gates. BPO and
BPI are the same pair for booster_p, which only stages 1 and 2 have. cocado_core ties OUT to FB, CMO to CMI, BNO to BNI
and BPO to BPI, so that the pm bench can open any of these loops.

## Bias lines

| Net | Use |
|---|---|
| VBN | OTA tail gates, made at the tail's own V_DS by the VCMI replica |
| VBP | CMFB reference, the level of the OTA load gates |
| VBPC | PMOS cascode gates of the stage 3-6 OTAs, which have no booster_p |
| VSETN, VSETP | set points of booster_n and booster_p (the cascode source levels) |
| VBBP, VBBNS, VBBNC | booster_n tail and loads, folding sinks, cascodes |
| VBBN, VBBPS, VBBPC | booster_p tail and loads, folding sinks, cascodes |
