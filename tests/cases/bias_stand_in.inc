* ----------------------------------------------------------------------------
* bias_stand_in.inc  a noiseless load in the bias block's place
* ----------------------------------------------------------------------------
* The pads of the noise tests need no reference current and no kit devices:
* this gives the reference source a DC path.
rnref nref 0 1k noisy=0
