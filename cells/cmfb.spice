* cmfb: switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN CMO VCM VBP PA PAB PS PSB PD VDDA VSS

* sensing capacitors
* 100 fF each, a small load on the OTA outputs next to C2, C3 and the next stage
XCcp CMO OUTP cap_cmim w=8.1u l=8.1u
XCcn CMO OUTN cap_cmim w=8.1u l=8.1u

* Cs is refreshed to VCM and VBP while the stage amplifies and joins Cc while it samples,
* so the charge sharing never lands in the settling window.
* 200 fF each: the pair is close to the 0.55 pF on CMO (sensing pair and load gates), so the
* common-mode error about halves every clock
XCsp tp bp cap_cmim w=11.5u l=11.5u
XCsn tn bn cap_cmim w=11.5u l=11.5u
* The switches move only the refresh charge of Cs; L = 0.2 um for the lower threshold at mid-rail.
XSrtp tp VBP PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrbp bp VCM PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrtn tn VBP PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrbn bn VCM PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSstp tp CMO PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSsbp bp OUTP PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSstn tn CMO PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSsbn bn OUTN PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u

* power-down: control node to VDDA, loads off
* minimum inverter; the pull-up only has to hold CMO against leakage
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMoff CMO pdb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
.ends cmfb
