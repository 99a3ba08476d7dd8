* cocado_core: analog top of the Cocado pipeline ADC
.subckt cocado_core INP INN REFP REFN IBIAS CLK PD DH1 DL1 DH2 DL2 DH3 DL3 DH4 DL4 DH5 DL5 DH6 DL6
+ F0 F1 F2 CLKD VDDA VSS

* clocks, bias, references
Xclk CLK PD P1 P1B P1E P1EB P1D P1DB P2 P2B P2E P2EB P2D P2DB SO SE FS CLKD VDDA VSS clockgen
Xbias IBIAS PD VBN VBPC VBP VCMI VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC VDDA VSS bias
Xladder REFP REFN PD T12 T14 T15 T16 T17 T18 T20 VCM VDDA VSS ladder

* estimated top-level routing, Metal2 at 0.1 fF/um (area and fringe to substrate plus one
* neighbour at minimum spacing, from the kit's Magic extraction rules)
* phase and strobe trunks along the six stages (600 um)
Crp1 P1 VSS 60f
Crp1b P1B VSS 60f
Crp1e P1E VSS 60f
Crp1eb P1EB VSS 60f
Crp1d P1D VSS 60f
Crp1db P1DB VSS 60f
Crp2 P2 VSS 60f
Crp2b P2B VSS 60f
Crp2e P2E VSS 60f
Crp2eb P2EB VSS 60f
Crp2d P2D VSS 60f
Crp2db P2DB VSS 60f
Crso SO VSS 60f
Crse SE VSS 60f
Crfs FS VSS 60f
* bias lines to all six stages (600 um), VBPC to stages 3 to 6 (400 um), the
* booster_p lines and VSETP to stages 1 and 2 (250 um)
Crvbn VBN VSS 60f
Crvcmi VCMI VSS 60f
Crvbp VBP VSS 60f
Crvsetn VSETN VSS 60f
Crvbbp VBBP VSS 60f
Crvbbns VBBNS VSS 60f
Crvbbnc VBBNC VSS 60f
Crvbpc VBPC VSS 40f
Crvsetp VSETP VSS 25f
Crvbbn VBBN VSS 25f
Crvbbps VBBPS VSS 25f
Crvbbpc VBBPC VSS 25f
* taps along the pipeline: T15 and T17 to stages 3 to 6, T14 and T18 to stage 2 and the
* flash, VCM to every stage (600 um), T12 and T20 to stage 1, T16 to the flash (100 um)
Crt15 T15 VSS 60f
Crt17 T17 VSS 60f
Crt14 T14 VSS 60f
Crt18 T18 VSS 60f
Crvcm VCM VSS 60f
Crt12 T12 VSS 10f
Crt20 T20 VSS 10f
Crt16 T16 VSS 10f

* stage 1, unity gain, whole C1 on the reference
Xs1 INP INN O1P O1N O1P O1N CM1 CM1 GN1P GN1N GN1P GN1N GP1P GP1N GP1P GP1N
+ REFP REFN REFP REFN VCM VCMI T20 T12 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC PD DH1 DL1 VDDA VSS mdac_ug

* stage 2, unity gain, C1b on VCM for Vref/4
Xs2 O1P O1N O2P O2N O2P O2N CM2 CM2 GN2P GN2N GN2P GN2N GP2P GP2N GP2P GP2N
+ REFP REFN VCM VCM VCM VCMI T18 T14 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VSETN VBBP VBBNS VBBNC VSETP VBBN VBBPS VBBPC PD DH2 DL2 VDDA VSS mdac_ug

* stages 3 to 6, flip-around
Xs3 O2P O2N O3P O3N O3P O3N CM3 CM3 GN3P GN3N GN3P GN3N
+ REFP REFN VCM VCMI T17 T15 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH3 DL3 VDDA VSS mdac_fa
Xs4 O3P O3N O4P O4N O4P O4N CM4 CM4 GN4P GN4N GN4P GN4N
+ REFP REFN VCM VCMI T17 T15 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH4 DL4 VDDA VSS mdac_fa
Xs5 O4P O4N O5P O5N O5P O5N CM5 CM5 GN5P GN5N GN5P GN5N
+ REFP REFN VCM VCMI T17 T15 P1 P1B P1E P1EB P2 P2B P2D P2DB SO
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH5 DL5 VDDA VSS mdac_fa
Xs6 O5P O5N O6P O6N O6P O6N CM6 CM6 GN6P GN6N GN6P GN6N
+ REFP REFN VCM VCMI T17 T15 P2 P2B P2E P2EB P1 P1B P1D P1DB SE
+ VBN VBP VBPC VSETN VBBP VBBNS VBBNC PD DH6 DL6 VDDA VSS mdac_fa

* flash on S6's residue, strobed by FS soon after P1E falls, while S6 still holds its residue
Xf0 O6P O6N T14 T18 FS F0 F0B VDDA VSS comparator
Xf1 O6P O6N T16 T16 FS F1 F1B VDDA VSS comparator
Xf2 O6P O6N T18 T14 FS F2 F2B VDDA VSS comparator
* flash latch outputs, 40 um to the logic's bridges
Cwf0 F0 VSS 4f
Cwf0b F0B VSS 4f
Cwf1 F1 VSS 4f
Cwf1b F1B VSS 4f
Cwf2 F2 VSS 4f
Cwf2b F2B VSS 4f

* S6 dummy load, one flip-around stage input sampling in phi1
* The flash's three comparators stand for that stage's two.
Xdummy O6P O6N VCMI P1 P1B P1E P1EB VDDA VSS fa_dummy
.ends cocado_core
