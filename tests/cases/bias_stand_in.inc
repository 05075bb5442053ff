* ----------------------------------------------------------------------------
* bias_stand_in.inc  a noiseless load in the bias block's place
* ----------------------------------------------------------------------------
* The noise tests' pads and the model's known-answer decks need no reference
* current and no kit devices:
* this gives the reference source a DC path.
rnref nref 0 1k noisy=0
