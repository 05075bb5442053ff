* ----------------------------------------------------------------------------
* power.inc  supply, 200 uA reference and pd held low
* ----------------------------------------------------------------------------
vsup vdd 0 {vdd}
ibg  nref 0 200u

* pd from a driver of 1 kohm, low: the amplifier is on
vpd  pdsrc 0 0
rpd  pdsrc pd 1k

.include bias.inc
