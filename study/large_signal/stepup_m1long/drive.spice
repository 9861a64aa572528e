* Drive list of this candidate: the bench's, with its last three levels moved up to 0, +3 and
* +6 dBm, since its gain at ss_hot lies below the specification's window of 12 to 20 dB.
.param p14=0 p15=3 p16=6
