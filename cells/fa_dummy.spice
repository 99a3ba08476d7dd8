* fa_dummy: one mdac_fa input as the driving stage sees it, the load of stage 6
.subckt fa_dummy INP INN VCMI PS PSB PSE PSEB VDDA VSS

* input lines
* estimated wire load: 80 um of Metal2 at 0.1 fF/um, the run along a stage's switch row
CwINP INP VSS 8f
CwINN INN VSS 8f

* sampling switches
* mdac_fa sizes its three input switches (Cf, Cq, Cz) in proportion to their capacitors, so the
* three branches share one time constant and load the driver like one switch of the summed
* width and finger count into the summed capacitance. One switch a side stands for the three.
XSip INP bp PS PSB VDDA VSS tgate wn=10.5u wp=32u l=0.2u ngn=3 ngp=5
XSin INN bn PS PSB VDDA VSS tgate wn=10.5u wp=32u l=0.2u ngn=3 ngp=5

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

* top plates to VCMI, as mdac_fa's summing-node switches
* Each side keeps its own switch. One shared switch would put a differential virtual ground on
* the top plates and drop the switch's resistance from the load.
XStp tp VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
XStn tn VCMI PSE PSEB VDDA VSS tgate wn=10u wp=32u l=0.2u ngn=1 ngp=4
.ends fa_dummy
