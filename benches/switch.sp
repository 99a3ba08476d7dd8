* switch: R_on of each transmission-gate size over 0.35 to 0.85 V
Vdd vdda 0 {vdd}
Ven en 0 {vdd}
Venb enb 0 0
Va a 0 0.6

* input switch
Xin a bin en enb vdda 0 tgate wn=20u wp=60u l=0.2u ngn=2 ngp=8
Vin bin a 1m

.control
dc va 0.35 0.85 0.01
let ron_input = 1m/abs(i(vin))
let ron_input_max = vecmax(ron_input)
echo "ron_input_ohm = $&ron_input_max"
.endc
.end
