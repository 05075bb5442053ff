* example.sp  the behavioural model of gigacascode-lna in a plain ngspice deck
* ----------------------------------------------------------------------------
* Hand-written. Needs ngspice and OpenVAF alone, nothing of the kit. From the
* project's root (make example does both):
*   openvaf model/lna.va -o build/example/lna.osdi
*   cd build/example && ngspice -b ../../model/example.sp
* It prints the supply current, S21, S11 and NF at 5.25 GHz at tt, with a
* 50 ohm source and a 50 ohm load with the mixer's 50 fF beside it. For another
* corner include model/lna_CORNER.mod and name lna_CORNER on the instance.

.include lna_tt.mod

vdd  vdd 0 1.2
* pd low: on
vpd  pd  0 0
vsig src 0 dc 0 ac 1
rsrc src rfin 50 noisy=0
nlna rfin rfout vdd 0 pd lna_tt
cload rfout 0 50f
rload rfout 0 50 noisy=0

.control
pre_osdi lna.osdi
set num_threads=1
op
let idd_ma = -1e3 * vdd#branch
print idd_ma
ac lin 1 5.25e9 5.25e9
let s21_db = db(2 * v(rfout))
let s11_db = db(2 * v(rfin) - 1)
print s21_db s11_db
* NF from the input-referred density, source noiseless, at 290 K
noise v(rfout) vsig lin 1 5.25e9 5.25e9
setplot noise1
let nf_db = 10 * log10(1 + inoise_spectrum^2 / (4 * 1.380649e-23 * 290 * 50))
print nf_db
.endc
.end
