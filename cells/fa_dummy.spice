* fa_dummy: one mdac_fa input, as the stage that drives it sees it
.subckt fa_dummy INP INN VCMI PS PSB PSE PSEB VDDA VSS

* sampling switches
* mdac_fa sizes its three input switches (Cf, Cq, Cz) about in proportion to their capacitors,
* so the three branches have about one time constant and load the driver like one switch of
* the summed width into the summed capacitance. One switch a side stands for the three. One
* NMOS and two PMOS fingers keep the diffusion area of the three, where three and five fingers
* would share diffusions and lose 4 % of the input capacitance.
XSip INP bp PS PSB VDDA VSS tgate wn=10.5u wp=32u l=0.2u ngn=1 ngp=2
XSin INN bn PS PSB VDDA VSS tgate wn=10.5u wp=32u l=0.2u ngn=1 ngp=2

* capacitors, Cf + Cq + Cz = 8 Cq a side, in mdac_fa's own units
XCp1 tp bp cap_cmim w=2.85u l=2.85u
XCp2 tp bp cap_cmim w=2.85u l=2.85u
XCp3 tp bp cap_cmim w=2.85u l=2.85u
XCp4 tp bp cap_cmim w=2.85u l=2.85u
XCp5 tp bp cap_cmim w=2.85u l=2.85u
XCp6 tp bp cap_cmim w=2.85u l=2.85u
XCp7 tp bp cap_cmim w=2.85u l=2.85u
XCp8 tp bp cap_cmim w=2.85u l=2.85u
XCn1 tn bn cap_cmim w=2.85u l=2.85u
XCn2 tn bn cap_cmim w=2.85u l=2.85u
XCn3 tn bn cap_cmim w=2.85u l=2.85u
XCn4 tn bn cap_cmim w=2.85u l=2.85u
XCn5 tn bn cap_cmim w=2.85u l=2.85u
XCn6 tn bn cap_cmim w=2.85u l=2.85u
XCn7 tn bn cap_cmim w=2.85u l=2.85u
XCn8 tn bn cap_cmim w=2.85u l=2.85u

* bottom-plate load
* mdac_fa's feedback switch and DAC devices hang on its bottom plates and are off while it
* samples. One off gate a side stands for them. Its size made the schematic dummy, with two
* comparators and 8 fF of estimated input wiring, present 160 fF a side (tt, AC, sampling), an
* mdac_fa input's 152 fF plus that wiring.
XSjp bp VCMI VSS VDDA VDDA VSS tgate wn=30u wp=48u l=0.2u ngn=1 ngp=4
XSjn bn VCMI VSS VDDA VDDA VSS tgate wn=30u wp=48u l=0.2u ngn=1 ngp=4

* top plates to VCMI, as mdac_fa's summing-node switches
* Each side keeps its own switch. One shared switch would put a differential virtual ground on
* the top plates and drop the switch's resistance from the load.
XStp tp VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XStn tn VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
.ends fa_dummy
