* ----------------------------------------------------------------------------
* pad_6db.sp  matched 50 ohm Pi pad of 6 dB, in the amplifier's place
* ----------------------------------------------------------------------------
* K = 10^(6/20) = 1.99526
* shunt  = Z0 (K + 1) / (K - 1)     = 150.476 ohm
* series = Z0 (K^2 - 1) / (2 K)     = 37.352 ohm
* noise factor at die temperature T: F = 1 + (K^2 - 1) T / 290 K
* the test adds .temp

.param vdd=1.2

.subckt lna rfin rfout vdd vss iref pd
rshunt1 rfin  vss   150.476
rseries rfin  rfout 37.352
rshunt2 rfout vss   150.476
* noiseless DC path for the reference current
rref    iref  vss   1k noisy=0
.ends lna
