* sndr stimulus: -1 dBFS coherent sine, 13 cycles in 64 samples, 20 MS/s
* The model bench reads this file too, so that it rebuilds the same record.
.param period=50n
.param fin={13/64/period}
.param amplitude={0.25*10**(-1/20)}
