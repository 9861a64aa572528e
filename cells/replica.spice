* replica: one finger of M1 (same finger width and length), diode-connected.
* Hand-written. M1 has 40 such fingers, so each side carries 40 times the current into
* ibias. The DAC and the reference replace the bench's source on ibias later.
.subckt replica ibias vss
XMR ibias ibias vss vss sg13_hv_nmos w=10u l=0.45u ng=1
.ends replica
