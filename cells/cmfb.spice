* cmfb: switched-capacitor common-mode feedback
.subckt cmfb OUTP OUTN CMO VCM VBP PA PAB PS PSB PD VDDA VSS

* sensing capacitors
XCcp CMO OUTP cap_cmim w=8.1u l=8.1u
XCcn CMO OUTN cap_cmim w=8.1u l=8.1u

* Cs is refreshed to VCM and VBP while the stage amplifies and joins Cc while it samples,
* so the charge sharing never lands in the settling window.
XCsp tp bp cap_cmim w=11.5u l=11.5u
XCsn tn bn cap_cmim w=11.5u l=11.5u
XSrtp tp VBP PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrbp bp VCM PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrtn tn VBP PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSrbn bn VCM PA PAB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSstp tp CMO PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSsbp bp OUTP PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSstn tn CMO PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u
XSsbn bn OUTN PS PSB VDDA VSS tgate wn=1u wp=2u l=0.2u

* power-down: control node to VDDA, loads off
XMpdn pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u
XMpdp pdb PD VDDA VDDA sg13_lv_pmos w=1u l=0.13u
XMoff CMO pdb VDDA VDDA sg13_lv_pmos w=2u l=0.13u
.ends cmfb
