.subckt pattern_source CHIP AMP INP INN vcm=0.2
* CHIP swings 0 to 1 V from the chip bridge, AMP is the differential amplitude
BINP inp_s 0 V = {vcm} + 0.5*v(AMP)*(2*v(CHIP) - 1)
BINN inn_s 0 V = {vcm} - 0.5*v(AMP)*(2*v(CHIP) - 1)
RINP inp_s INP 1k
RINN inn_s INN 1k
.ends pattern_source
