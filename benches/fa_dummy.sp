* fa_dummy: capacitance into INP at 10 MHz while the dummy samples

Vvdda vdda 0 {vdd}

* sampling state, both phases on
Vps ps 0 {vdd}
Vpsb psb 0 0
Vpse pse 0 {vdd}
Vpseb pseb 0 0

* INP driven, INN and VCMI held at their levels (VCMI as the bias block's replica makes it,
* linear in the supply between the corners)
Vinp inp 0 dc 0.6 ac 1
Vinn inn 0 0.6
Vvcmi vcmi 0 {0.559 - 0.592 * (vdd - 1.2)}

Xdut inp inn vcmi ps psb pse pseb vdda 0 fa_dummy

.control
ac lin 1 10meg 10meg
let input_ff = -imag(i(vinp)) / (2 * pi * 10e6) * 1e15
echo "input_ff = $&input_ff"
.endc
.end
