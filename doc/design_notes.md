# Design notes

Design failures met on the way, each with its cause and fix.

## Input switch missed 500 Ω at the slow corner

The first transmission gate (NMOS 2 um, PMOS 4 um, one finger each) peaked at 6.8 kΩ to
22 kΩ over 0.35 to 0.85 V at ss, 0 °C, 1.08 V, depending on length. Both devices are close to
threshold near mid-rail there. Widening the gate as one finger did not help on the PMOS side:
a single PMOS finger of 32 um or more conducts less per micron than one of 16 um (R·W rose
from about 7 kΩ·um to 18 kΩ·um at V_SG = 0.85 V), so a 72 um one-finger PMOS gave no more
than a 4 um one. The gate is now NMOS 20 um in two fingers and PMOS 60 um in eight fingers at
L = 0.2 um, which peaks at 493 Ω near 0.73 V, where the NMOS has turned off (switch bench,
ss). Lengths from 0.2 to 0.3 um gave about the same R_on for the same gate area, so the
shorter one was kept for its smaller junctions.

## Comparator offset dominated by the latch

The first dual-pair StrongARM (tail 4/0.13 um, pairs 6/1 um, latch NMOS 3/0.2 um) gave an
offset sigma of about 5 mV over 30 samples at tt, against 3.2 mV expected from the two pairs.
We switched the mismatch off device group by device group (the kit's mm_ok instance flag) and
found the latch NMOS contributing 5.2 mV and the pairs 2.9 mV. Each side of the StrongARM is
fed by two pairs of which only one carries the signal, so the gain ahead of the latch is half
that of a single-pair design, and the strong tail pushed the pairs into strong inversion,
which halves it again. The tail was cut to 1/0.13 um, which keeps the pairs near weak
inversion, and the pairs grew to 8/1.2 um. Splitting the tail later (see the kickback note)
raised the sigma to about 4 mV, and a second split by mm_ok put 3.5 mV on the pairs and 2.0 mV
on the rest. The latch is now NMOS 6/0.4 um and PMOS 3/0.3 um, which gives 3.84 mV sigma and
7.6 mV worst of 30 at tt, with a decision time of 0.96 ns at tt for 5 mV beyond the offset.

## Comparator hysteresis from the SR latch

The offset bench first bisected with one strobe from a fresh operating point, where the SR
latch sits balanced. With a decision of the opposite sign strobed first, the trip point moved
by 15 mV. The StrongARM outputs drove the top device of each NAND stack, whose source node
floats or is grounded depending on the held state, so the two outputs saw different
capacitance during the next evaluation. The outputs now drive the bottom device of each
stack, whose drain is held at ground through the whole reset phase. The hysteresis is now
0.2 to 1.0 mV over the samples at every corner, and the bench bisects once after each prior
decision and reports their mean as the offset.

## Clock generator node name clash

An internal node of clockgen named p1d was the port P1D, because ngspice node names are not
case sensitive. The RC delay meant for the non-overlap was shorted to the DAC phase and the
non-overlap came out at 0.36 ns. Internal nodes now have names that differ from every port in
more than case.

## Clock generator leakage in PD

At ff, 70 °C the first clock generator drew 0.81 µA in PD, most of it leakage of the large
drivers that hold the phases parked. The lv PMOS leaks 1.9 nA/µm at L = 0.13 µm and
0.52 nA/µm at 0.18 µm there, while the lv NMOS leaks least at 0.13 µm (2.2 nA/µm, rising to
15 nA/µm at 0.5 µm because of the reverse short-channel effect). The PMOS that are off in PD
now use L = 0.2 µm, and the two largest NMOS (the P1B and P2B pull-downs) have series footers
that the PD latches switch off. This gave 0.56 µA, and 0.59 µA once the early-phase drivers
were sized for their real loads, still too much for a 0.8 µA analog budget.
Gate leakage of the on devices in the final drivers and the remaining L = 0.13 µm NMOS make up
the rest.

## Comparator threshold pulled in by kickback on the ladder taps

With eight comparators on T17 and T15 (stages 3 to 6) and 0.2 pF on each tap, a comparator
tripped at 16.9 mV of input instead of 31.6 mV, the figure with ideal threshold sources (tt,
nominal). Every strobe pulls the taps down by about 100 mV through the gates of the threshold
pairs, while the comparator inputs, here ideal sources, stay put. With one tail for both pairs
the lower common mode of the threshold pair steers the tail current to the input pair, and the
threshold shrinks. Each pair now has its own tail (0.5/0.13 um each, the same total width), and
each tap carries about 0.25 pF per comparator on it. The ladder bench now repeats this case
and gives a trip point of 26.7 mV against 31.2 mV at tt, an error of 4.5 mV (5.0 mV at ff) that
the 31 mV redundancy of stages 3 to 6 absorbs, next to a 3 sigma offset of about 12 mV. The
taps now take 160 ns at tt and 185 ns at ss to settle within 1 mV after PD falls, longer than
the two clocks planned for the ladder but inside the 15 clocks of CMFB start-up that run at
the same time.

## Whole-converter operating point fails once the logic is attached

With cocado_core alone, the operating point needs ngspice's transient fallback but converges.
With the logic attached through adc_bridge, d_cosim and dac_bridge, the first analog solution
converges the same way, and the second one, which XSPICE runs after the bridges have passed
their first events, fails every method down to "Transient op failed, timestep too small". The
bridges feed nothing back into the analog part, and raising trtol (xtrtol) did not help. The
sndr, sndr40 and wake benches therefore start with uic from their .ic presets. Every node that
is not preset starts at zero, so the bias and the ladder taps come up during the first clocks,
which the six skipped samples of the sndr record cover.

## Residue staircase moved inside the comparator decision window

The first residue staircase stepped 2 ns after each CLK fall. The strobe follows P1's fall, and
a StrongARM with 10 mV of overdrive may take about 2 ns, so the level that S1 had sampled and
the one its comparators saw could differ. In a tt run with stand-in clocks, the -135 mV level
came out as D = 0. The staircase now steps 5 ns after the fall, and the next tt run, with the
real clockgen, gave D = -1 there. The two runs differ in the clocks too, so the later run does
not prove the cause.

## Telescopic OTA gain is short of 60 dB

The first OTA (input 64/0.5 um, cascodes 32/0.5 um and 64/0.5 um, loads 48/0.5 um) reached
47 dB at tt and ss and 40 dB at ff, with the cascode gates swept for the best gain at each corner.
The NMOS half limits it. An sg13_lv NMOS has an intrinsic gain gm/gds of only 15 to 25 at the
0.15 to 0.3 V that each device gets in a five-high stack at 1.08 V, and lengths up to 2 um add
little (a 64/2 um cascode gains 2 dB and loads the d1 node). Both NMOS devices would need about
45 for 60 dB. The gain stays at about 46 dB for now, and the next step is gain boosting of
the NMOS cascodes or a two-stage OTA.

## OTA input capacitance took a third of the feedback factor

With the 64/0.5 um input pair the OTA input added about 315 fF to each summing node, so the
stage 1 feedback factor fell from 2/3 to about 0.31, and a stage 1 transient (tt) gave residues
3.5 % small. The input pair is now 24/0.3 um (about 85 fF), which puts beta·A near 100 at tt and
ss. The residue is still about 1 % small until the gain rises.

## pm bench operating point

The first pm bench held the CMFB control nodes and the decisions through 1 GH chokes, ran a
six-clock settling transient and then searched each control-node hold. It took about 20 minutes
a corner and never finished inside its cap. It now works from operating points alone, with
every stage frozen in one of its two amplification states, and every AC analysis solves its own
operating point (42 a run). The failures met on the way were these.

1. The first operating point failed with NaN, because the S6 dummy's plates float while it
   does not sample. 100 Mohm holds on them fixed it.
2. Injecting the common-mode loops of S1, S3 and S5 together moved another stage's margin by up
   to 6° at tt (S1's common mode reaches VCMI through S2's sampling capacitors), and sharing one
   run among the booster_n common-mode loops moved them by up to 2.4°, so every common-mode
   loop has a run of its own. Differential injections share one run, which matched
   single-stage runs within 1e-4.
3. The common-mode loop's DC gain read about 33 dB high at the lowest frequency, inside the bend
   that the holds add, so the script reads the gain where the loop's phase is nearest zero.
4. On the boosted stages the chokes never let the DC search finish at tt, 27 °C, and made
   every iteration 3 to 6 times slower. Nodesets on the bias, OTA and booster nodes alone still
   left Newton failing and gmin stepping taking about 3,330 iterations (19 to 28 s) an
   analysis. Newton also needs a start on the decisions, the floating capacitor plates, the
   ladder taps and VCM. With all of these at their design levels it converges in 54
   iterations, about 2.7 s an analysis, and a run takes 81 to 129 s of one core.
5. A booster output at a rail turns its cascode off, so the operating point has a dead
   solution. Before any loop is written the deck checks every stage's output common mode
   against VCM (1 mV), the cascode sources against VSETN and VSETP (60 mV) and every booster
   output's distance from a rail (100 mV), and writes no loop file if one fails, so the script
   fails. No run has failed it; starting S1's booster outputs at the opposite rails at ff,
   70 °C still returned the working solution.

## Bias for the cascode gates

Two stacked diodes for the NMOS cascode gate moved from 0.64 V (ff) to 0.87 V (ss), against a best
value near 0.80 V at every corner. A single 0.5/2 um NMOS diode at 10 uA holds 0.80 to 0.81 V over
tt, ss and ff. The PMOS cascode gate comes from one 2/2 um PMOS diode, 0.82 to 0.84 V below VDDA.

## Whole-converter run took three times its CPU budget

The first sndr and wake runs at tt took about 40 minutes of CPU for 55 clocks, against about
16 minutes for 76 clocks in the plan. ngspice cuts trtol from 7 to 1 as soon as an XSPICE
device is in the circuit ("Reducing trtol to 1 for xspice 'A' devices"), so the d_cosim logic
alone doubled the time points. cocado_core with four clocks took 107 s at reltol = 1e-4 and
56 s at 1e-3; the same run with the logic took 215 s with trtol cut and 137 s with
`option xtrtol=7`. The sndr, sndr40 and wake benches now set xtrtol = 7 and reltol = 1e-3, and
the whole sndr run at tt took about 20 minutes (under load). With reltol = 1e-3 a node is solved
to about 0.6 mV at 0.6 V, which is 0.15 LSB at the stage-1 output, so SNDR figures carry that
much simulator error on top of the circuit's. The other benches keep reltol = 1e-4.

## Stage-1 gain error sets SNDR: three attempts at the OTA gain

The whole converter converts (power 1.85 mW, every code within a few LSB of a fitted sine),
but SNDR at tt is 35.8 dB with a third harmonic at −40 dB, against 45 dB. The residue bench at
tt gives the cause: the stage-1 residue is about 2.7 % small over its whole range and 4 % small
at ±240 mV, which puts jumps of up to 2 LSB at every stage-1 and stage-2 threshold (the first two
stages have unity gain, so their gain error is not divided down). Three attempts at the OTA gain,
each with `signoff sim` on benches/ota_ac.sp at tt:

1. Input pair 64/0.5 um, cascodes 32/0.5 and 64/0.5 um, loads 48/0.5 um: 47 dB, but the input
   pair's 315 fF cut the feedback factor to 0.31, and a stage-1 transient gave residues 3.5 %
   small.
2. Input pair 24/0.3 um: 46.3 dB, feedback factor about 0.5, residue error 2.18 % at tt, 27 °C
   (residue bench).
3. Cascodes and loads at L = 1 um with twice the width: 47.6 dB; every width doubled at the
   same current: 45.8 dB; input pair 40/0.5 um with the long cascodes: 47.5 dB.

The telescopic stack in sg13_lv stays near 46 dB, because each device gets only 0.15 to 0.3 V
and its gm/gds is 15 to 25 there, whatever the length. The residue row needs about 300 of loop
gain, so the OTA was rebuilt as a gain-boosted cascode (next section).

## S6 dummy load

The stage-7 input that loads S6 was written twice, as a merged switch and one capacitor in
cocado_core and as a three-switch subcircuit in the pm bench. Both now use one cell, fa_dummy:
one merged input switch a side (mdac_fa sizes its three input switches in proportion to their
capacitors, so they share one time constant), mdac_fa's eight Cq units a side, a top-plate
switch a side to VCMI, and an always-off gate on each bottom plate. The gate was added because
an AC run at tt showed one real mdac_fa input with its two comparators at 152.1 fF a side and
the dummy without it at 134.3 fF, the difference being mdac_fa's off feedback switch and DAC
devices. With the gate and its 8 fF of wire the dummy presents 160.0 fF. The finger counts of
the merged switch keep the diffusion area of the three; fewer fingers lost 4 % of the
capacitance. Before the fix S6's unity-gain frequency ran about 8 % above that of S3 to S5.

## Residue bench start

The residue bench's operating point converged only through ngspice's transient fallback, which
can leave latches metastable. The bench now starts from presets with uic: every bias line, OTA,
booster and CMFB node, the stage outputs and summing nodes, and the comparator latches. With
presets alone the first counted sample still fell inside the CMFB start-up (output common mode
0.64 V against 0.60 V settled), and in the first-cut bench the same sample carried the 1.97 %
at tt, 27 °C (9.85 mV at -500 mV against 8.47 mV once settled). The first level is now held
three clocks longer, so six clocks pass before the first counted sample and the common mode is
within 4.4 mV of its settled level there at every corner.

## Gain-boosted OTA and the replica VCMI

The OTA is now a telescopic cascode whose NMOS and PMOS cascodes are regulated by booster_n
and booster_p. Each booster is a fully differential folded cascode of ten devices with a third
input device on its set point. That device's current is dumped to the rail, so the sense pair's
common mode settles where the folds balance, at the set point, without a CMFB of its own.
VCMI comes from a replica of two input fingers on a resistor that sets the tail's V_DS, and
VBN is made by a tail finger held at that same V_DS, so the tail current is right although the
tail sits slightly below V_dsat. In ota_ac the stage 1-2 OTA gives 78.0 to 86.1 dB at zero
output and 72.7 to 85.7 dB at ±250 mV over tt, ss and ff at 0, 27 and 70 °C, and both boosters
37.3 to 43.7 dB. The failures on the way, each in ota_ac or a scratch deck around it:

1. Replica fingers narrower than the OTA's gave a 327 µA tail instead of 250 µA at tt, because
   2 µm fingers carry up to 29 % less current per µm. Every copy now uses one finger of the
   OTA's own width.
2. An NMOS mirror with L = 1 to 2 µm copied the 10 µA master 15 to 18 % high at ff, 70 °C,
   because its drain sat 0.4 V above the diode's. 2/4 µm units give a tail of 226 to 253 µA.
3. Bisecting CMI for the output common mode stuck at 0.613 V, because the common-mode gain is
   about 2.5e5. ota_ac now holds CMI with a slow bench servo.
4. booster_p's unity-gain frequency was 150 to 200 MHz, below the stage's closed-loop bandwidth
   (about 0.52 of the main unity-gain frequency). Three-unit inputs and narrower main cascodes
   (48 µm PMOS, 32 µm NMOS) brought it to 233 to 356 MHz.
5. With the set-point device mirrored onto the folding sinks, the booster's common-mode loop had
   38 to 47° of margin, and in booster_p the set-point device sat in triode under its diode and
   tracked VSETP with a gain of only 0.33 (offsets of -31 to -98 mV). Dumping its current to
   the rail removed the mirror pole (90 to 102°) and the offset (+12 to +15 mV, built into the
   set-point resistors).
6. The stage 3-6 booster had 55 to 59° of margin with 0.5 µm inputs, and 67 to 70° with 0.3 µm.
7. The PMOS cascode had only 0.11 V at 0.725 V out at ss, with its source at 0.835 V. VSETP
   was retuned to about VDDA - 0.19 V.
8. In PD booster_p leaked 45 nA, because VSETP rose to VDDA and turned its set-point device on.
   A switch above the set-point resistor and a pull-down cut it to 14.7 nA.

The stage 3-6 OTA without a booster gave 45.3 dB at tt, 46.5 dB at ss and 42.9 dB at ff, 70 °C
(ota_ac), against 46 dB, so stages 3 to 6 boost their NMOS cascodes with booster_n and keep a
fixed bias (VBPC) on their PMOS cascodes. They then give 52.4 to 63.0 dB. The converter has
984 MOSFETs.

## CPU of the whole-converter runs

Each PSP evaluation costs the same whatever the options, so CPU follows the iterations. A
12.5-clock cut of the first cut's sndr run at tt gave these times with ngspice's iteration
counts: default solver 157 s (14,232 iterations), KLU 133 s (same iterations; the matrix
factor time fell from 20 s to 6 s), method = trap 102 s (10,242), trtol = 15 97 s (10,920),
vntol = 1e-5 135 s, itl4 = 40 138 s. chgtol = 1e-13 gave 39 s on that cut, but on the whole
boosted run the transient stopped at 1.05 µs of 3.8 µs without an error message, so it is not
used. The whole boosted sndr run at tt took 13.3 minutes with trtol = 7 and the default
solver, ff took 13.0 minutes with KLU, and tt took 10.9 minutes with KLU and trtol = 15, with
the same 64 codes as at trtol = 7. The sndr, sndr40 and wake benches then ran with KLU and
trtol = 15, until that stopped an ss run (see "Transient step control" below).

## Solver error of the SNDR record

The sndr runs at tt and ff were repeated outside CI at reltol = 1e-4 (gear, KLU, trtol = 7),
against the reltol = 1e-3 that the sndr, sndr40 and wake benches use. Each took about 37 minutes
of one core with seven other runs on the machine (210,085 and 205,539 iterations). Against these
records the reltol = 1e-3 runs of the same commit moved one to three codes of the 64 by one LSB:

| Record | reltol = 1e-4, gear | reltol = 1e-3, gear | reltol = 1e-3, trapezoidal |
|---|---|---|---|
| tt: SNDR, codes moved | 48.58 dB | 48.77 dB, 2 codes | 48.43 dB, 3 codes |
| ff: SNDR, codes moved | 48.52 dB | 47.85 dB, 3 codes | 49.19 dB, 1 code |

A 64-code record has few codes near each threshold, so one code moves SNDR by up to 0.7 dB. The
CI figures therefore carry up to about 0.7 dB of solver error in SNDR, whichever rule is used.

## Residue read inside the switches' kick

With the boosted OTA the residue bench gave 0.38 % at tt, 27 °C, with errors that grew with
the input (1.9 mV at -500 mV, -1.4 mV at +500 mV). A rerun that saved the capacitor plates and
summing nodes showed a stage that had settled to within 0.1 mV of Vin - D·Vref/2 two nanoseconds
before the end of amplification. The script read Vin and Vout at the mid-level crossings of the
early phases, which fall inside the kick that those edges put on the input pins (0.7 mV) and
on the stage output through stage 2's sampling switches (1.1 mV). The script now reads every
level 0.5 ns before those edges, where the input and output are still, and the same run gives
0.031 %. Leads of 0.3 to 2 ns gave 0.031 % too. The first cut's residue figures were read at
the crossings as well.

## Stage 2's C1b missed VCM at the slow corner

At ss the sndr run gave 39.6 dB and the wake run settled at code 171 for an input whose code is
174, while tt and ff gave 48.8 and 48.2 dB. A 20-clock wake run at ss with every stage output
saved put the whole error in stage 2: its residue was 8.9 mV short for D = -1, and every other
stage was within 1.3 mV of its transfer. Stage 2 wires C1b's reference ports to VCM, so the
NMOS chain that takes C1b's P plate to REFBN passes 0.6 V. A 0.13 um NMOS does that with about
140 kohm at ss, 0 °C and 1.08 V (operating point, 4 um wide), and three in series could not
move the plate in the settling window, while the gate kick of PAD pushed it the wrong way. The
six NMOS of the two chains to REFBN are now 8/0.5 um. At 4 um wide a 0.5 um device gave
6.2 kohm in the same operating point, because of the kit's reverse short-channel effect. The same 20-clock run then gave stage 2
within 0.14 mV.

## Power-down current

The first cut drew 2.21 µA in PD at ff, 70 °C, with 0.59 µA in the clock generator and 0.88 µA
in the logic's 55 flip-flops. The pd bench now gives 1.27 µA there (0.48 µA from VDDA, 0.80 µA
from VDDD), on the first cut's bias and stages.

CLK now drives only a small NAND (CLK and a run latch) and a wake NOR, 1.8 fF in all. The run
latch parks the clock low once PD is high and phi2 is off, and restarts it only while CLK is
low, so PD may change at any point of CLK and the phase under way always finishes. A pull-down
keeps a parked generator from ever holding phi2 on, which it did at power-up before. The
driver devices that start each phase sit on footers or headers that PD turns off. With footers
as wide as the drivers the clock generator leaked 0.19 µA; 16 µm footers gave 0.15 µA but
stretched the non-overlap to 1.96 ns at ss, so the non-overlap RCs were shortened and the final
24 µm footers give 0.17 µA with the non-overlap at 1.64 to 1.71 ns at ss (clockgen bench).

The logic adds the decisions in Horner form. Each stage's decision sits in its comparator's SR
latch for a whole period, so the capture registers after stage 1 became partial sums on the
edges that captured them, and the logic has 43 flip-flops and one clock less latency. In
ngspice at ff, 70 °C a kit flip-flop leaks 11.9 nA in reset and 18 nA holding a one, so every
flip-flop is reset. Without reset on the partial sums the logic drew 0.84 to 0.94 µA, with reset
0.80 to 0.83 µA, and with one shared clock inverter for the falling-edge flip-flops (opt_merge
after mapping) 0.79 to 0.81 µA, depending on the decisions held in PD. Latches would save
another 0.04 µA but need hold checks from the flow, which is not built yet.

The pd bench starts in PD from an operating point, with hints that put every comparator latch
in a decided state, and takes two 8-clock windows. It prints supply_ua only if the windows
agree within 2 %, no latch is undecided and D, VALID and CLKD are low. It takes about 1.6
minutes of one core, against 14 for the first cut's bench. A 63-clock run that enters PD from
running clocks, outside CI, fell from 1.72 µA just after PD to 1.55 µA after 63 clocks: VDDA
decays with a time constant of about 5 µs towards the operating-point figure, from a node in
the analog blocks.

## Flash decisions taken while S6's output moved

After the power-down changes to the clock generator the tt sndr run lost SNDR. A run that saved
S6's output, the flash decisions and the phases showed the cause: the flash was strobed by SO,
which rises 0.34 ns after P1 falls, and by then P1 has opened S6's feedback switches, so S6's
output moves while the flash decides. The flash has no redundancy, and its decisions were off by
up to 30 mV. The flash was then strobed by P1EB, as P1E falls, while S6 still holds its residue
in feedback, and the tt run gave 48.36 dB again with SFDR 55.0 dB. But P1EB is high in PD, so
the flash comparators stayed in evaluation there while S6's floating outputs drifted. In run C
(`signoff run` of commit 5409398, stopped once its whole-converter runs had ended) one flash
latch flipped inside the pd bench's first window, which drew 50 µA on average, and in run B
(commit f59c73f, stopped in the same way) the flash added 0.2 µA to VDDA. The flash now has its
own strobe FS, a NOR of P1E and the PD gate like SO, with a third of SO's load. It rises 0.21 to
0.41 ns after P1E falls and 0.14 (ff) to 0.51 ns (ss) before P1 falls (clockgen bench), and the
pd bench at ff, 70 °C gave 1.30 µA (VDDA 0.51 µA) with its two windows within 0.001 %.

## Stage decisions taken while the stage ahead let go of its residue

With the flash strobe fixed, the ss sndr run (1.08 V, 0 °C) still gave 42.13 dB against 48.36 at
tt. A run outside CI that saved every stage output and decision showed stage 1 within its
redundancy, but a few samples in which S3 or S5 decided 0 for an input of about -70 mV, where
the threshold is -31 mV. Their outputs then left the ±125 mV range, no later stage could bring
them back, and the code stuck at 16 for inputs whose code is 14. The comparators were strobed by
SO and SE, which rose 0.84 to 1.1 ns after the early phase at ss, and 0.3 ns after the strobe
the output of the stage ahead had already moved by up to 47 mV, because its feedback switches
had opened. The flip-around stages absorb only 31 mV.

Two fixes were run at ss with the trapezoidal rule (see below), outside CI. SO and SE made
from the early phases (NOR of P1E or P2E with the PD gate) gave 46.30 dB; the S2 to S6
comparators strobed directly by P1EB and P2EB gave 46.93 dB. We took the first, because it keeps
the strobes gated in PD and the cell ports as they were. The clockgen bench now gives the strobe
0.23 to 0.52 ns after the early phase and 0.07 (ff) to 0.35 ns (ss) ahead of the main phase.

## Transient step control

With trtol = 15 the ss sndr run stopped at 82.6 ns with "timestep too small" once the new clock
generator was in. At ss, on the design before the strobe fix, trtol = 10 moved one code of 64 by
one LSB (42.35 against 42.13 dB at trtol = 7). Once the flash strobe FS was added, run D
(`signoff run` of commit 1fabc57) lost its ss sndr run to "timestep too small" 3.9 ns after the
start, and 3-clock cuts of that run passed the start with trtol = 7 and 8 but not 10. The sndr
and sndr40 benches therefore stay at trtol = 7, while wake, which starts in PD, ran at trtol = 10
at every corner in runs B and C and keeps it. The record ends at 74.5 clocks, because the
logic's latency fell by one clock.

On the clock generator of that time the trapezoidal rule stopped an ss sndr run at 1.5 µs with
"timestep too small" after singular matrices at a polysilicon resistor's internal node. On the
drawn clock generator it runs through at every corner, and gear's damping is not needed. The
residue, sndr, sndr40 and wake benches use it. These runs were made outside CI on the decks of
run P, with seven to eleven runs on the machine at once:

| Bench | gear iterations | trapezoidal iterations | Figure, gear (run P) | Figure, trapezoidal |
|---|---|---|---|---|
| residue, tt, 27 °C | 50,448 | 37,891 | 0.1361 % | 0.1371 % (0.1379 % at reltol = 1e-5) |
| residue, ss, 0 °C / ff, 70 °C / ss, 70 °C | | 38,031 / 36,994 / 36,065 | 0.1525 / 0.1937 / 0.1714 % | 0.1555 / 0.1954 / 0.1768 % |
| residue, tt 0 and 70 °C, ss 27 °C, ff 0 and 27 °C | | 36,871 to 38,952 | | ran through |
| sndr, tt / ss / ff | not counted whole; a 12-clock cut at tt took 14,710 | 62,932 / 61,065 / 61,874 | 48.77 / 46.92 / 47.85 dB | 48.43 / 46.74 / 49.19 dB |
| sndr40, tt | | 57,030 | 33.36 dB | 32.91 dB |
| wake, tt / ss / ff | | 35,495 / 37,006 / 36,045 | 32 clocks | 32 clocks |

The residue bench lands nearer a reltol = 1e-5 run with the trapezoidal rule than with gear, and
every residue figure rises by 0.001 to 0.005 %. The SNDR records stay within the solver error of
the section above. The model bench's stage run keeps gear: with the trapezoidal rule at
reltol = 1e-3 it fitted S2's time constant at 2.07 ns, against 1.66 ns with gear and 1.69 ns at
reltol = 1e-4, and the model's DNL rose from 0.19 to 0.24 LSB. The wake bench also ends at 50.2
clocks, which holds the 45 clocks after PD that its script reads (46 with one spare), in place
of 51.

## CI pass over its CPU gate

With every bench on gear the CI pass took 243.8 to 257.2 core-minutes on an 8-core machine and
222.4 on a landing machine, against its gate of 200, although run I had taken 161.3. Eight of
our ngspice runs at once take about 1.34 times the CPU of one alone (eight copies of an 8-clock
cut of the residue bench at tt took 137 to 150 s each, against 106 s alone), and the slowdown
varies from machine to machine. Options that kept the same steps saved nothing on that cut
(itl4 = 25 and bypass: the same 21,868 iterations; abstol = 1e-10: 4 % fewer). Since itl4
changed nothing, the 28 % of time points rejected there were rejected by the truncation error.
chgtol = 1e-13 took 40 % fewer iterations but stopped a whole sndr run at tt at 2.08 µs with
"timestep too small", and moved the tt residue figure down by 0.006 %, so it is not used. The trapezoidal rule
(previous section) took the pass to 165.8 core-minutes in run Q.

## Crossed corners

Each block's shortest bench was run once outside CI at three crossings that the specification's
ranges allow (`make crossed`, sweeps/crossed.toml): ff_low (ff devices at 1.08 V and 70 °C,
best-case passives), ff_wcs (ff devices at 1.32 V and 70 °C, worst-case passives) and ss_bcs (ss
devices at 1.08 V and 0 °C, best-case passives). The residue and pm benches ran at 0, 27 and
70 °C at each crossing, because their rows set the temperature. Nothing failed.

| Bench | ff_low | ff_wcs | ss_bcs |
|---|---|---|---|
| ota_ac: gain, gain at ±125 mV, stage 3–6 gain (dB, least of 0/27/70 °C) | 76.8, 74.2, 52.4 | 82.9, 79.6, 63.9 | 75.9, 73.4, 51.9 |
| switch: input switch R_on | 134 Ω | 80 Ω | 492.6 Ω |
| ladder: tap error, wake, kick error | 1.36 mV, 121 ns, 4.2 mV | 0.69 mV, 188 ns, 4.7 mV | 1.30 mV, 120 ns, 5.0 mV |
| offset (3 samples): sigma, worst, decision time | 3.4 mV, 4.3 mV, 1.07 ns | 2.9 mV, 2.95 mV, 0.82 ns | 3.2 mV, 4.15 mV, 1.44 ns |
| clockgen: non-overlap, early lead, strobe lead | 1.03 ns, 0.50 ns, 0.12 ns | 1.04 ns, 0.40 ns, 0.08 ns | 1.34 ns, 0.80 ns, 0.30 ns |
| cmfb_start: S1 common-mode error after 20 clocks | -33.2 mV | -29.5 mV | -23.5 mV |
| residue (0/27/70 °C) | 0.036, 0.038, 0.040 % | 0.068, 0.068, 0.065 % | 0.117, 0.054, 0.045 % |
| pm: least margin over 0/27/70 °C | 68.99° | 61.05° | 68.32° |

The residue runs were made before the strobes moved to the early phases, which changes only
when stage 1's comparators decide. In cmfb_start the
common mode reaches its final level within 10 clocks at every crossing, with no lock-up.

## Slow D = 0 short at the slow corner

With the strobes moved, run B gave a stage-1 residue error of 0.458 % at ss, 0 °C (0.193 % at
27 °C), all of it from one level: 40 mV with D = 0 came out 2.29 mV short, while every other
level was within 0.4 mV. The saved output crept up through the whole amplification with a time
constant of about 5 ns. For D = 0 the two C1 plates are shorted through three 4/0.5 µm NMOS in
series, which pass about 0.6 V from a 1.08 V gate, close to threshold at ss and 0 °C, and they
start conducting only when PAD rises about 3 ns into the phase. The same run with the old
strobes gave 0.491 %, so the strobes were not the cause. With 16 µm devices in the D = 0
chains the same bench gave 0.122 %, and the flip-around stages got the same width.

## Stage 1 drawn

layout/mdac_ug.py draws mdac_ug from the kit's PCells (sg13_lv_nmos, sg13_lv_pmos, cap_cmim,
ptap1, ntap1). The MOSFETs stand in six rows, NMOS and PMOS apart, under the capacitor array.
Each source or drain strip rises on Metal2 to a Metal3 track in the channel above its row, each
gate bar falls to a track in the channel below, and a Metal4 trunk joins the tracks of a net.
The connections are read from the schematic, so LVS checks the placement and the metal, not a
second copy of the netlist. The array is 6 × 5 units of 50 fF with a ring of dummies on VSS:
columns 0 and 3 of the active 4 × 3 are the P side and columns 1 and 2 the N side, so that C1,
C2 and C3 of each side have their centroid on the array's centre.

Magic extracts every finger as its own device, 537 MOSFETs a stage against the schematic's 154,
which would have made a whole-converter run about 40 % slower. scripts/merge_fingers.py merges
the fingers of each device back into one multi-finger device, with their areas and perimeters
summed, and keeps every capacitance Magic found. signoff checks that this netlist matches the
schematic and holds Magic's capacitance, and simulates it in stages 1 and 2.

### DRC and LVS

The first full drawing had 2,088 contacts off the 5 nm grid, where the gate-bar contacts were
spaced evenly over a bar of any length. Every coordinate is now rounded to 5 nm. It also had 78
latch-up errors (LU.a, LU.b), with devices up to 35 µm from a tie. A tie now goes in wherever the
next device would end more than 14 µm from the last one, counted from both ends of a row toward
its middle so that a mirrored row stays mirrored. LVS matched on the first run.

That rule alone leaves the middle of a slice longer than 14 µm out of reach, and the kit's DRC
deck does not show it: its LU.b flags only an N+ region with no part within 20 µm of a tie.
booster_p's tail in the comparator row, 8 fingers of 4 µm in one 35 µm slice, had its middle
22.5 µm from the nearest tie. The row drawer now stops on any slice with a part more than 19 µm
from a tie in its own row, and that tail is drawn as two slices of 4 fingers with a tie between
them. The residue row of signoff/mdac_ug.toml gives 0.136, 0.153 and 0.194 % at tt, ss and ff on
the new extraction (run N), against 0.137, 0.153 and 0.194 % in run K, and the two draws of
sndr_woken_mismatch give 47.84 and 47.39 dB (run O) against 48.37 and 48.82 dB (runs K and L).
A by-hand KLayout measurement of every part of each N+ Activ in the p-well and P+ Activ in an
n-well against its ties (not committed, not in CI) finds none beyond 20 µm in the five drawn
blocks of commit 3690708.

`signoff extract` refused to run while signoff/mdac_ug.toml named the merged netlist that it is
about to produce. The path is a [vars] entry, which `make extract` empties. The merge script
then stopped at the dummies' capacitors, which Magic keeps with both plates on VSS, and now
passes capacitors through.

### Residue with the extraction: four attempts

The residue bench at tt (0, 27, 70 °C) gave these stage-1 errors against 0.25 %. On the
schematic it was 0.10 %.

| Attempt | Layout | tt error (0/27/70 °C) |
|---|---|---|
| 1 | first drawing, each column's top plates joined by one TopMetal1 block | 0.868 / 0.870 / 0.869 % |
| 2 | one TopMetal2 strip a column with TopVia2 on each plate, an empty track beside each summing-node track, other trunks 2.4 µm from the summing-node trunks | 0.456 / 0.452 / 0.441 % |
| 3 | summing-node trunks straight down from the array, two empty tracks each side, boosters, cascodes and CMFB switches next to the OTA, trunks of mirrored nets at mirrored places | 0.306 / 0.298 / 0.292 % |
| 4 | no other trunk within 8 µm of a summing-node trunk, and VSS on Metal5 under the summing-node buses | 0.185 % at tt, 27 °C; 0.231 % at ss, 0 °C; 0.225 % at ff, 70 °C (signoff/mdac_ug.toml) |

In attempt 1 the output was still creeping up by 0.1 mV/ns at the end of amplification. The
booster outputs carried 32 to 57 fF of wiring (6 fF estimated), because booster_p's folding
devices sat two rows away with the comparators, and the OTA outputs 100 to 220 fF, because the
CMFB switches sat there too. Attempt 3 brought the booster outputs to 7 to 10 fF and the outputs
to 52 to 65 fF. Its error then followed D (+0.9 mV for D = −1, −1.2 mV for D = +1), a DAC term
1 % high: C1b's bottom plate had 1.5 fF to the summing node against 0.5 fF on C1a, C2 and C3 a
unit. Placing C1a and C1b the other way round moved the excess with the net, not with the
place, and a search of the drawn shapes found C1b's trunk running 3.6 µm beside the summing-node
trunk for 60 µm. Attempt 4 keeps every other trunk 8 µm away, and the four capacitors now see
0.52 to 0.57 fF a unit. The Metal5 sheet alone had not changed that coupling.

### Booster_p phase margin with the extraction

With the residue met, the pm bench at ss gave 49.1° for S1's booster_p differential loop against
55° (62.5° on the schematic). Taking the 16 fF of wiring off booster_p's two fold nodes in the
extracted netlist gave 60.3°, so the fold-node pole had come down toward the booster's 290 MHz
unity-gain frequency. Drawing the PMOS cascodes with half the fingers, and the OTA's internal
nodes nearest their rows, took psp from 36 to 22 fF but the loop only to 50.1°. The fold nodes
of booster_p join devices in both OTA rows and cannot be shortened much in this floorplan, so
each booster_p output now carries a 50 fF MIM capacitor to VDDA (XCbpp, XCbpn, left of the
array). Its unity-gain frequency falls to 180 MHz at ss, 0 °C, twice the stage loops' 60 to
100 MHz, and its margin rises to 67.8°. The pm bench also got `option klu`: with the extracted
stages every AC analysis took a minute with the sparse solver.

### Booster input pairs left beside their folding devices

The OTA's input pair is common-centroid (ABBA about the split tail) and its cascodes and loads
are mirrored, one device a side. The booster input pairs are not interdigitated: booster_n's
pair sits on the two sides of its tail, and booster_p's two halves sit at the two ends of the
NMOS row, each beside the folding devices it drives. A trial with booster_n's pair ABBA about
its tail and booster_p's pair interdigitated at the middle of the row took booster_p's fold
nodes from 17 to 24 fF and booster_n's from 17 to 20 fF, and the least booster margin in the pm
bench at ss, 0 °C from 62.9° to 56.9°, so the trial was not kept. A booster's input offset only
moves the cascode's source by a few millivolts, which the OTA's headroom takes.

### pm bench operating points with the extracted stages

With the extracted stages the pm bench's sparse solver took about a minute for each of its 28
AC analyses, six to eight times its CPU ceiling of 2 minutes a run. With `option klu` a run
takes 0.9 to 1.6 minutes (run F), and seven of the nine points give every margin. At ff, 0 and
27 °C KLU fails the operating point of phase 1 ("Transient op failed, timestep too small") after
gmin and source stepping, and ngspice's error voids the run. These were tried, each on the ff
runs of the bench:

| Attempt | Change | ff, 0 °C | ff, 27 °C | ff, 70 °C | Other points |
|---|---|---|---|---|---|
| 1 | `rshunt=1e12` on every node | met | met | failed | not run |
| 2 | the first operating point of each phase with the sparse solver, AC with KLU, `rshunt=1e10` | met | met | met | tt, 0 °C and ss, 27 °C settled in a wrong state (outputs at ground), the pm check refused it |
| 3 | as 2 without `rshunt`, and the sparse solver again when the check refuses KLU's point | failed | failed | met | not run |

In attempt 3 the first, failed KLU operating point already voids the run, whatever the script
does after it, and taking phase 1 first made ff, 0 and 27 °C both fail. After these three the
row stood open in run F, with a least margin of 62.9° at the seven points that ran.

The fourth attempt found the cause. At DC an amplifying stage has no feedback, because its
capacitors are open and its summing nodes hang on the bench's 100 Mohm holds, so its
differential output is left to the open-loop gain. The schematic stages are exactly symmetric
and never excite that mode, but the extracted ones are not: with the fallbacks off, Newton in
phase 1 at ff, 0 °C stopped after 100 iterations with the differential outputs of S4 and S6
moving about 1 mV at every iteration, and the gmin and source stepping that followed swamped the
holds that define the point. Under KLU the stepping also could not act on the ladder's inner
nodes. With exact nodesets on every node Newton converged in 6 iterations, so the point was on
the edge. These were tried at ff, 0 °C:

| Attempt | Change | Result |
|---|---|---|
| 4a | 10 Mohm or 10 kohm across S1's outputs, `itl1=1000` | failed |
| 4b | `gminsteps=0 srcsteps=0`, so that ngspice falls through to its transient operating point | converged in 217 to 315 iterations, but on a transient point with S2's output 2.8 mV off the DC solution, and 3 s slower an analysis; not kept |
| 4c | 10 Gohm from each FB net to its own summing node, a DC copy of the feedback capacitors | converged by Newton alone in 44 iterations; kept |

The 10 Gohm holds close each stage's differential loop at DC with a gain of 100 against the
summing-node hold and are open above a few hundred hertz, below the sweep's 10 kHz start. At
tt, 27 °C every margin moved by under 0.03° and every gain and unity-gain frequency by under
0.5 %. The pm bench now gives all 28 margins at the nine points, 48 to 89 s of one core a run.

## Clock generator drawn

layout/clockgen.py draws the clock generator with the PD gate, run latch, clock buffers and PD
latches in two rows at the bottom, and the phase drivers in three rows above them, phi1 left of
the axis and phi2 right. Twenty-two driver pairs (early, early complement, main, complement, DAC
and strobe) are mirrored within 0.4 µm, and so are the trunks of the twelve pairs of phase nets.
The request and k gates differ between the phases in the schematic, so they sit at the outer
ends. The non-overlap and DAC resistors lie flat under their capacitors.

1. The first drawing failed LVS with CLK, PD and two inner nets split, and DRC with Gat.e, Gat.b
   and M2.b errors. Below 0.3 µm of width the kit's PCell draws a dogbone, whose poly ends under
   the channel and never reaches the row's gate bar. layout/rows.py now draws such devices apart,
   with the gate bar reaching up to the poly.
2. Ties placed side by side in the PMOS rows broke the nBuLay spacing (NBL.b). They are now
   spread between devices.
3. The ties that the row drawer adds put the mirrored drivers up to 4.4 µm off their mirror
   places. The mirrored sections now place their own ties, and phi2's r2 and k2 PMOS are drawn
   with twice the fingers at the same width to balance the rows.
4. CLK first carried 5.8 fF of wiring, so the clock input was 8.4 fF and drew 0.22 µA at ff,
   70 °C against the 5 fF guideline of the power-down budget. Its tracks now run next to the
   rows, and the drawn clock input is 4.7 fF (0.12 µA).
5. Without `.option noopiter` the short deck's operating point at ss failed gmin stepping at
   every temperature, as in the long clockgen bench, so the short deck keeps it.

On the extraction the whole phase chain moves about 0.25 ns later (wiring on ck and ckn), and
the DAC phases 0.35 to 0.55 ns later (about 26 fF on p1bdac and p2bdac). The strobe still leads
the DAC phase by 3.8 ns or more. The thinnest margins are at ff: an early lead of 0.320 ns
against 0.3 ns and a stage strobe lead of 0.082 ns (schematic 0.340 and 0.092 ns).

## Bias network drawn

layout/bias.py draws the bias network in four MOSFET rows, with the resistor segments above
them and the three capacitors on top. The NMOS 2/4 µm units and the PMOS 4/2 µm units each
stand in one row, every copy interleaved with its master about the row's middle.

The locked ready row counts from PD falling until every line stays within 1 % of its level in
the operating point with PD low, on a deck that holds the bias cell with the six stages' loads
as kit devices. VCMI and VBP reach no gates directly but charge the summing-node switches and
sampling capacitors and the CMFB refresh capacitors every clock, so the deck loads them with
those devices, switches closed. On that deck the bias as it stood settled in 391 to 488 ns
(schematic), VSETN last, then VCMI. VBBP slewed at 10 µA into about 4 pF, VCMI had a time
constant near 48 ns (about 7 pF on 7 kΩ), and VSETN follows VCMI through the replica tail node.

| Attempt | Change | ss, 70 °C |
|---|---|---|
| 1 | PMOS master 6 units (30 µA) | 364 ns |
| 2 | master 8 or 10 units | about 355 ns, held by VCMI's own time constant |
| 3 | VCMI replica doubled, master as before | 480 ns |
| 4 | master 6 units and replica doubled | 284 ns (schematic), 290 ns (extracted) |

The fourth was kept. It costs 50 µA at tt, 27 °C (the bias cell takes 165 µA instead of 116 µA),
about 60 µW of the converter's power. The master's PD switch XMsw1 is now 2 µm wide: at 1 µm the
copy carried 28.9 µA instead of 30 µA, and at 3 µm the PD leakage rose by 2.5 nA at ff, 70 °C.
At 2 µm the bias cell leaks 18.6 nA in PD at ff, 70 °C (16.8 nA before). Every line keeps its DC
level within 1.1 mV at the nine points.

The long resistors are now series segments in the schematic as drawn. Each pair of heads adds
about 70 Ω, so each segment is 0.27 µm shorter than its share, and `signoff extract` accepts the
lengths. In the first drawing the tail replica XMtc and the VBP load XMld8 were folded into
narrower fingers, and the extracted VBN came out 22 to 29 mV high: narrow fingers carry less
current per micron. Both are now single fingers of the OTA's own width, and the extracted levels
match the schematic within 0.1 mV.

## Ladder drawn

layout/ladder.py draws the 32 segments in one resistor row, the two end segments (2.25 µm) at the
ends outside a dummy unit each, with the 30 inner 2/2.8 µm units between the dummies. The PD
switches stand in two MOSFET rows under it and the decoupling capacitors in two rows over it.
LVS first found the 36.4 µm capacitors' top plates open, because the PCell's TopMetal1 starts well
inside the MIM. The pad strip now overlaps it. DRC then found three TopMetal1 spacing errors
(TM1.b) between the upper row's pad strips and the next column, cleared by moving the pads.

The kickback test, with its nine comparators, has its own deck (benches/ladder_kick.sp), and
gives the same trip points as before (26.5 mV against 31.3 mV at tt).

## Stage-input dummy drawn

layout/fa_dummy.py draws the dummy's switches in two mirrored rows under its capacitors, each
side's eight 12.5 fF units as one 2 × 4 block with shared plates. With the always-off bottom-plate
NMOS drawn as three 10 µm fingers the input capacitance was 261.1 fF at tt, 3 fF above the
row's 258 fF. One 30 µm finger gave 269.8 fF in a block 88 µm tall, and two 15 µm fingers with
the plate on both outer strips (the schematic's diffusion) give 265.9 fF at 73 µm. The schematic
gives 274.5 fF, less than the 282 fF of design review row 20 by the 8 fF of input wiring that
moved to the top level. The extraction is lower because the kit's schematic MOS model
(pre_layout=1) adds gate fringe and overlap that the extracted devices drop. DRC first found two
TopVia1 enclosure errors (TV1.d) on the top-plate tabs, which were lengthened.

## Converter with the five drawn blocks

Run G (`bash .ci/run` on a clean clone of commit 4d57155) simulated the clock generator, bias,
ladder and dummy from their extractions along with stages 1 and 2. Every row stayed met. The
stage-1 residue error moved from 0.222 to 0.207 % at ff, 70 °C, the least phase margin from
62.9° to 62.88°, and the power from 1.94 to 2.00 mW with the stronger bias. SNDR fell by 0.4 dB at
tt (48.40 dB), 1.1 dB at ss (46.37 dB) and 0.5 dB at ff (47.93 dB), and the stretch row at 40 MS/s
from 34.9 to 33.0 dB. The extracted clock generator moves every phase about 0.25 ns later and the
DAC phases 0.35 to 0.55 ns later, which shortens the settling window, and a 13-in-64 record moves
by up to 1.5 dB when its sample instants move by 0.1 ns. These causes were not separated.
Run H, the same CI pass on commit c0789ea, gave the same figures to the last digit.

A fourth attempt at the sndr runs' CPU raised the transient's step ceiling from 1 ns (the TSTEP
of `tran 1n`) to 5 ns. Run side by side at tt on commit 2bff82c, outside CI, it took 934 s of
CPU against 928 s with the same figures (48.801 dB, 1.943 mW), so the ceiling stays at 1 ns.

## Logic through the stock flow

flow/config.mk takes rtl/cocado_logic.sv through the kit's stock OpenROAD flow (`make flow`,
products in build/flow) at the slow and fast Liberty corners, and `make flow-bench` times the
routed logic again in OpenSTA, one corner a session, with a 5 % derate. Four things went wrong
on the way.

- `set_timing_derate -early 0.95 -late 1.05` stopped with STA-0110, which allows only one of
  -early and -late a call. The timing script now makes two calls.
- The flow's 6_final.v leaves out physical-only cells, so the pd bench would have lost the fill.
  flow/netlist.tcl writes the netlist from 6_final.odb instead (454 fill cells).
- scripts/netlist_spice.py stopped on the seven dummy loads that the clock-tree builder leaves
  with open outputs. An open output now gets a node of its own, and an open input still fails.
- Detailed routing spent 29 of its 42 s on three markers. A CORE_UTILIZATION of 35 % (56 s in
  routing) and a PLACE_DENSITY of 0.5 (54 s) made it worse. One free site each side of every
  cell in detailed placement (CELL_PAD_IN_SITES_DETAIL_PLACEMENT = 1) let it finish in three
  iterations, and the flow went from 98 s of wall time and 140 s of CPU to 67 s and 78 s on two
  cores.

A first 2 ns bound on PD's path to the synchroniser gave a setup figure of 1.61 ns that said
nothing about the data paths. The bound is now 5 ns (the path itself takes about 0.2 ns), and it
still sets the worst setup slack (4.61 ns at the slow corner), while the data paths have
15.62 ns.

The routed logic has 186 cells against the synthesised 126: 25 port buffers, nine clock
buffers, 20 clock inverters (one for each falling-edge flip-flop, where our own synthesis shares
one), seven dummy loads and three reset buffers. The power-down current at ff, 70 °C rose from
1.28 to 1.52 µA (`signoff sim signoff/cocado.toml pd --corner ff`), of which the logic draws
1.04 µA against the 0.8 µA that design review row 15 budgets for it. The row (2 µA) is met with
0.48 µA to spare. Leaving the ports unbuffered would save about 0.06 µA by the Liberty's leakage
figures, but the port buffers give every comparator latch one known load, so they stay.

## Behavioural model

The model bench (model/bench.py) takes its parameters from its own runs at the corner: a
14-clock transient of cocado_core with five DC levels and two ramps through S1's sampling edge,
a ladder deck with every comparator on its own tap and strobe, and .noise runs of a unity-gain
and a flip-around stage held in amplification. Five things went wrong on the way.

- KLU refuses .noise, and the pm bench's circuit under the default solver ran for over 11
  minutes before it was stopped. The noise decks (model/noise_ug.sp, model/noise_fa.sp) hold one
  stage each, with the pm bench's holds and an operating-point check, and take 1 to 3 s.
- The threshold deck took 286 s at reltol = 1e-4 with 66 strobes. At 1e-3 with 27 strobes over
  ±16 mV it takes 30 to 42 s and resolves 1.3 mV. The sweep was ±12 mV at first, and S2's
  comparators tripped 8 mV outside their nominal thresholds, beyond it.
- The first fit of the settling time constant took in the rising part of the window and read
  4.3 ns for S1, which the correction for the previous sample's memory turned into a false S1
  gain of 1.0065 (0.58 mV misfit). The fit now starts after the peak error, above a 2 mV floor,
  and skips steps under 20 mV. S1 then reads 0.9997 with a misfit of 0.06 mV.
- The core run ended before the edge at which the flash of the last sample is read. The flash
  is now read 10 ns after the fall of P1E.
- The core run took 175 s of CPU with `tran 0.5n` and takes 142 s with `tran 1n`, with the same
  sampling delay (0.8752 and 0.8742 ns).

The model agrees with the transistors within 1.23 dB on the sndr_tt record (49.63 dB against
48.40 dB), inside the 1.5 dB goal but not by much. With the 0.5 ns core run the model gave
49.90 dB (1.50 dB), and moving the sampling delay by ±25 ps moves the record between about 48.4
and 50.6 dB. Of the 64 codes, 56 match the transistors' and 8 differ by one, seven of them in
the direction of the signal's slope. A core run with the sndr sine reproduced the sndr bench's
codes exactly for the record's first nine samples, so the difference lies between the model and
the transistors and not between the two runs. In that run S1's held values stray from the model
by up to 0.7 mV, about 0.3 mV for each unit of the previous decision and the rest of the order
of the 0.6 mV solver error at reltol = 1e-3.

The model's parameters can be trusted at tt only. At ss the four lead-in clocks are too short
(the stage outputs' common mode starts near 1.15 V after the uic start and takes 6 to 8 clocks
to settle), the flip-around fits miss by up to 5.6 mV and the model gives 43.65 dB. The model's
rows are all at tt, so this costs no row.

Two findings of the core run wait for a designer. The flash strobe kicks S6's output by about
150 mV of common mode and 15 % of its signal, so the flash's upper comparator tripped at 69.2 mV
in the core run against 63.2 mV on the quiet ladder deck. S3 and S5 have gains of 1.981 and
1.990 against 1.999 and 2.000 for S4 and S6, and in the first core run the odd stages' output
common mode at the end of amplification sat 40 to 50 mV below the even ones'. Both stay inside
the redundancy, and neither has been traced to its cause.

The planted model fault (tests/faults/fa_cf_unit_left_out.patch) leaves out one of the four Cf
units on mdac_fa's P side. The model then gives dnl_lsb 1.00 (missing codes) against 0.22, and
inl_lsb 1.88 against 0.30, run by hand on a patched copy. A C3 unit left out of mdac_ug was
the first choice, but layout/mdac_ug.py draws its capacitor array from a fixed list of nets, not
from the schematic's instances, so such a patch would leave the simulated extraction unchanged.

## Converter with the model and the routed logic

Run I (`bash .ci/run` with an empty HOME on a clean clone of commit 32ee8dc) ended SIGNOFF PASS
for all six configurations, in 2,078 s of wall time and 161.3 core-minutes of CPU. Every circuit
figure equals runs G and H, except pd_current, which rose from 1.28 to 1.52 µA with the routed
logic (section on the stock flow). The model agrees with sndr_tt within 1.23 dB, and the three
planted faults in cocado.toml are caught (logic 546 failures, booster gain 0 dB, model DNL
1.00 LSB). The model adds 3.9 minutes of CPU to the pass and its fault another 4.0, which is a
minute over the plan's ceiling for a fault, because signoff reruns the whole model bench under
it. Together with the flow (under a minute) they cost about 9 core-minutes, against the 26 that
design review row 19 estimated.

`make sndr` on a clean clone of commit 84558d4 with an empty HOME installed the Python packages,
drew and extracted the five blocks and ran the sndr bench at tt in 13 min 13 s (48.402 dB,
2.001 mW), the same figures as the CI pass.

## Boosters that held a stage collapsed after a wake-up

A whole-converter run at tt with the kit's mismatch models on every device, woken by PD, gave
18.8 dB SNDR (47.2 dB with nominal devices). Stage 2's booster_n outputs sat at 0.31 V and its
NMOS cascode sources at 25 mV, so its NMOS half carried almost no current and the stage put out
+100 to +176 mV at the end of every amplification. Until then only the comparators had been
simulated with mismatch, the converter benches had used nominal devices, and the boosters'
start-up had been checked without mismatch.

Cause. During a wake-up the OTA's cascode sources pass close to VSS (booster_p's close to
VDDA). There booster_n's set-point device turns off and each input takes half the 25 µA tail,
12.5 µA, which left 2.5 µA of each 15 µA sink for the fold cascode against the 5 µA load. The
output then rose and turned the OTA's cascode back on only while the sinks stayed within 17 % of
their design current. The sinks were 1/0.25 µm units with about 11 % sigma of current mismatch
each, mirrored from one such unit in the bias cell, so some draws held the output low for good.
booster_p had the same 2.5 µA between its 20 µA sinks and half its 35 µA tail.

The booster_start bench (own rows booster_n_recovery and booster_p_recovery) holds one booster of
each kind on the bias cell's lines with its sense inputs 25 mV from the rail and asks for at
least 0.1 V more gate drive than the cascode needs in normal operation, in each of 30 fixed-seed
mismatch samples at tt. On commit 344c791 booster_n gave 0.153 to 1.149 V against 0.5 V, with 5
of 30 samples short (samples 2, 5, 9, 11 and 12), and booster_p 0.851 to 1.129 V against
0.66 V. The converter row sndr_woken_mismatch (bench sndr_wake: the wake bench's start with
every CMFB node discharged and PD falling at 4.25 periods, then the sndr bench's sine, and the 64
codes from the 40th clock after PD falls) gave 48.56 and 23.98 dB for its two draws on the same
commit, with `signoff sim signoff/cocado.toml sndr_wake --corner tt`. The drawn blocks are
simulated from their extraction with each device's fingers merged, as in every bench, so a
merged device takes one draw for all its fingers.

Fix, the first attempt. Each booster's tail is now twice a sink: booster_n's tail six units
(30 µA) with a two-unit set-point device (10 µA), booster_p's tail eight units (40 µA) with a
two-unit set point. With the sense inputs collapsed each input takes its sink's whole current,
the fold cascodes carry nothing and the loads swing the outputs; a sink would have to be a third
(booster_n) or a quarter (booster_p) above its design current to hold them. In normal operation
every input, fold cascode and load carries what it did before. The sinks are now 2/1 µm NMOS units
(3.6 % sigma a unit) and 2/0.5 µm PMOS units (2.1 %), and the bias cell's VBBNS and VBBPS masters
are one such unit each. Both devices stay saturated at the folds' 0.18 V, and the NMOS one has
more output resistance than the short unit had. The six booster_n and two booster_p take 40 µA
more, about 48 µW. layout/mdac_ug.py and layout/bias.py place the devices from the schematic, so
the drawings follow: DRC and LVS are clean and both outlines are unchanged.

With the fix, in run K (`bash .ci/run` on a clean clone of commit c671142, every configuration
SIGNOFF PASS): booster_start gives 1.114 to 1.172 V (booster_n) and 1.122 to 1.171 V
(booster_p) over the 30 samples, and sndr_wake 48.37 and 48.82 dB. With nominal devices
booster_start gives 1.036 / 1.044 V at ss and 1.263 / 1.255 V at ff (`signoff sim`, commit
fc46fcd). The sinks' larger output resistance raises booster_n's gain by 3.3 dB and booster_p's by
0.7 dB, and the OTA's DC gain from 83.9 to 87.2 dB at tt, 27 °C. The larger sinks load the fold nodes, and the
least phase margin, S2's booster_n loop at every point, fell from 62.88° to 60.18° (ss, 0 °C).
The bias lines settle in 241 to 306 ns instead of 227 to 290 ns, with the larger sink gates on
VBBNS and VBBPS (the bias deck's gate loads take the new sizes). The residue error is 0.130 to
0.194 % over the nine points (0.207 % before, at ff, 70 °C), sndr 48.70 / 46.63 / 47.85 dB at
tt / ss / ff, power 2.05 mW and pd_current 1.54 µA. The presets of the whole-converter, residue,
pm and model decks put VBBNS and VBBPS at their new levels, 70 to 150 mV from the old ones; on
the same tree with the old presets sndr_tt was 48.82 dB, the 13-in-64 record's sensitivity to
the start of a run.

A sndr_wake draw simulates 107 clocks and took 25.3 to 25.8 minutes of CPU in run K, whose
machine ran run I's benches 1.2 to 1.9 times slower (sndr and wake about 1.5 times); at run I's
speed that is about 17 minutes a draw, and the pass with two draws about 196 core-minutes. The
landing machines have taken 1.04 to 1.19 times run I's wall time, so that pass would cross its
200 core-minute gate, and signoff needs two samples or more for a mismatch row. The row
therefore moved with its two draws to signoff/mismatch.toml, which `make mismatch` runs by hand
and CI does not (run L, commit a3ed97e, 48.37 and 48.82 dB again), and signoff/pending lists
it. Run K took 303.9 core-minutes and run M (commit 5bc87b2, without the row) 257.2 on the same
machine, so `.ci/run` failed there on its CPU gate alone; both ended SIGNOFF PASS for every
configuration with the same figures.
