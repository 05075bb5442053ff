* noiseparams.sp  input-referred noise density over 3.75 to 6.75 GHz from eight source impedances
* ----------------------------------------------------------------------------
* lna/noiseparams.py fits Fmin, Rn and Yopt at each frequency from the eight
* densities, for the noise block of the Touchstone file (lna/touchstone.py).
*
* Sweep: 3.75 to 6.75 GHz in 100 MHz steps (31 points), 1.5 GHz either side of
* 5.25 GHz, so that the band's edges and centre are sweep points and a reader
* that interpolates between the noise rows (scikit-rf, linearly) has points
* beyond the band on both sides; the noise parameters of the inductively
* degenerated input change slowly over this span.
*
* Sources: rsrc in series with an ideal lsrc and csrc, so that
* Zs(f) = R + j 2 pi f L + 1 / (j 2 pi f C) is known at every frequency; the
* elements that a source does not use are 1 pH and 1 uF (under 0.05 ohm in the
* sweep; the fit takes Zs with them). Each block of noiseparams.txt carries its
* own R, L and C. rdc (1 Gohm, noiseless) gives rfin a DC path past csrc; it
* moves Ys by 1e-9 S, under 1e-7 of Gs, and is left out of the fit.

.include ../netlist/lna.sp
.include power.inc
.include dut.inc

* noiseless source resistance, then an ideal inductor and capacitor
vsig src 0 dc 0 ac 1
rsrc src sx 50 noisy=0
lsrc sx sy 1p
csrc sy rfin 1u
rload rfout 0 50 noisy=0
rdc  rfin 0 1g noisy=0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* R (ohm), L (H) and C (F) of each source; at 5.25 GHz: 50, 30, 80,
* 50+j20, 50-j20, 35+j33, 70-j30, 65+j9 ohm (65 ohm's 1.2 nH and 1 pF
* resonate at 4.6 GHz, so its reactance changes sign in the sweep)
set rlist = ( 50 30 80 50 50 35 70 65 )
set llist = ( 1e-12 1e-12 1e-12 0.6e-9 1e-12 1e-9 1e-12 1.2e-9 )
set clist = ( 1e-6 1e-6 1e-6 1e-6 1.5e-12 1e-6 1e-12 1e-12 )

* one block a source in noiseparams.txt: header line, then 31 rows of
* frequency, r_ohm, l_h, c_f and inoise_spectrum (V/sqrt(Hz)); the first
* block starts the file anew, the others append
foreach k 1 2 3 4 5 6 7 8
  alter rsrc = $rlist[$k]
  alter lsrc = $llist[$k]
  alter csrc = $clist[$k]
  noise v(rfout) vsig lin 31 3.75e9 6.75e9
  setplot noise1
  let r_ohm = 0 * frequency + $rlist[$k]
  let l_h = 0 * frequency + $llist[$k]
  let c_f = 0 * frequency + $clist[$k]
  wrdata noiseparams.txt r_ohm l_h c_f inoise_spectrum
  set appendwrite
  destroy all
end
.endc
.end
