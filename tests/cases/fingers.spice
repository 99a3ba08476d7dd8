* three fingers of one device, one turned, and a lone device
.subckt pair A B G VSS
X0 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=2u l=0.5u pre_layout=0
X1 B G A VSS sg13_lv_nmos ad=3p pd=8u as=5p ps=12u w=2u l=0.5u pre_layout=0
X2 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=3u l=0.5u pre_layout=0
X3 A G B VSS sg13_lv_nmos ad=1p pd=4u as=2p ps=6u w=1u l=0.13u pre_layout=0
Cw0 A B 1e-15
.ends pair
