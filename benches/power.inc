* ----------------------------------------------------------------------------
* power.inc  supply and 200 uA reference from {vdd}
* ----------------------------------------------------------------------------
vsup vdd 0 {vdd}
iref vdd iref 200u
