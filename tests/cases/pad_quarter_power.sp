* ----------------------------------------------------------------------------
* pad_quarter_power.sp  matched 50 ohm Pi pad of power ratio 4
* ----------------------------------------------------------------------------
* K = 2, a loss of 10 log10(4) = 6.0206 dB
* shunt  = Z0 (K + 1) / (K - 1)     = 150 ohm
* series = Z0 (K^2 - 1) / (2 K)     = 37.5 ohm
* noise factor at die temperature T: F = 1 + 3 T / 290 K
* the test adds .temp

.param vdd=1.2

.subckt lna rfin rfout vdd vss iref pd
rshunt1 rfin  vss   150
rseries rfin  rfout 37.5
rshunt2 rfout vss   150
* noiseless DC path for the reference current
rref    iref  vss   1k noisy=0
.ends lna
