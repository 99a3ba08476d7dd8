* booster_start: each booster on the bias cell's lines with its OTA's cascode sources collapsed
Vvdda vdda 0 {vdd}
Ibias 0 ibias 10u
Rbias ibias 0 10meg
Vpd pd 0 0

Xbias ibias pd vbn vbpc vbp vcmi vsetn vbbp vbbns vbbnc vsetp vbbn vbbps vbbpc vdda 0 bias

* The OTA's cascode sources, which the boosters sense, held where a stage leaves them when its
* cascodes are cut off during the wake-up: the NMOS ones 25 mV above VSS, the PMOS ones 25 mV
* below VDDA. From there each booster has to lift (booster_n) or pull down (booster_p) the
* cascode gates, or the stage stays collapsed.
Vnsp nsp 0 25m
Vnsn nsn 0 25m
Vpsp psp vdda -25m
Vpsn psn vdda -25m

Xbn nsp nsn gnp gnn vsetn vbbp vbbns vbbnc vdda 0 booster_n
Xbp psp psn gpp gpn vsetp vbbn vbbps vbbpc vdda 0 booster_p

.control
op
* Drive that each booster gives its cascodes: gate minus collapsed source, the lower of its
* two outputs. In normal operation at tt the NMOS cascodes run at 0.40 V of V_GS and the PMOS
* ones at 0.56 V of V_SG (ota_ac operating point), where they carry their share of the tail.
let n_low = min(v(gnp), v(gnn))
let p_high = max(v(gpp), v(gpn))
let n_drive_v = n_low - v(nsn)
let p_drive_v = v(psn) - p_high
echo "n_drive_v = $&n_drive_v"
echo "p_drive_v = $&p_drive_v"
let vbbns_v = v(vbbns)
let vbbps_v = v(vbbps)
echo "vbbns_v = $&vbbns_v"
echo "vbbps_v = $&vbbps_v"
.endc
.end
