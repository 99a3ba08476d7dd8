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
