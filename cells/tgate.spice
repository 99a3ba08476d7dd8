* tgate: CMOS transmission gate
.subckt tgate A B EN ENB VDDA VSS wn=2u wp=4u l=0.2u ngn=1 ngp=1
XMn A EN B VSS sg13_lv_nmos w={wn} l={l} ng={ngn}
XMp A ENB B VDDA sg13_lv_pmos w={wp} l={l} ng={ngp}
.ends tgate
