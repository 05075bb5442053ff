* ----------------------------------------------------------------------------
* noisy_twoport.sp  a two-port of known noise parameters, in the amplifier's place
* ----------------------------------------------------------------------------
* rfin - ra (10 ohm, noisy) - lx (0.5 nH, ideal) - n - rb (200 ohm, noisy) to vss;
* a noiseless VCVS copies n to rfout. With Zs' = Zs + j w lx, the input-referred
* density is 4 k T (ra + |Zs' + ra|^2 / rb), so at T = 290 K
*   Ropt = sqrt(ra (ra + rb)) = 45.8258 ohm, Xopt = -w lx,
*   Fmin = 1 + 2 (ra + Ropt) / rb = 1.558258,
*   Rn = |Zopt|^2 / rb = (Ropt^2 + (w lx)^2) / rb (11.860 ohm at 5.25 GHz)
* the test adds .temp

.param vdd=1.2

.subckt lna rfin rfout vdd vss iref pd
ra   rfin a   10
lx   a    n   0.5n
rb   n    vss 200
eamp rfout vss n vss 10
* noiseless DC path for the reference current
rref iref vss 1k noisy=0
.ends lna
