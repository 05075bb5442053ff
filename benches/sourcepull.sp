* sourcepull.sp  noise figure against source impedance at 5.25 GHz
* ----------------------------------------------------------------------------

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* noiseless source resistance, then 1 nH and a capacitor that set its reactance
vsig src 0 dc 0 ac 1
rsrc src sx 50 noisy=0
lsrc sx sy 1n
csrc sy rfin 1p
rload rfout 0 50 noisy=0

* csrc leaves rfin and Lg with no DC path, which can stop the operating point
rdc  rfin 0 1g noisy=0

.control
set num_threads=1
let w = 2 * pi * 5.25e9

* 5 x 5 source impedances around 50 ohm; one line each in pull.txt
foreach r 35 42 50 60 70
  foreach x -30 -15 0 15 30
    let c = 1 / (w * (w * 1e-9 - $x))
    alter rsrc = $r
    alter csrc = $&c
    noise v(rfout) vsig lin 1 5.25e9 5.25e9
    let d = inoise_spectrum
    echo "$r $x $&d" >> pull.txt
    destroy all
  end
end
.endc
.end
