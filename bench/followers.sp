Follower pair offset
.include circuit/bias.sp
.include circuit/correlator.sp

* SUPPLY AND BIAS
* The supply rises from zero because the operating point at full supply does
* not converge at ss_cold.
VDD vdd 0 pwl(0 0 1n {vdd})
XBIAS vdd 0 ib bias
Vib ib_load ib 0

* EQUAL INPUTS
Vicm icm 0 0.2
RINP icm inp 1k
RINN icm inn 1k

* DEVICE UNDER TEST
* Every switch is held off, so the followers drive only switch junctions.
XDUT vdd 0 inp inn ib_load 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd outp outn correlator

.tran 10n 3u
.save v(xdut.sfp) v(xdut.sfn) i(vib)

.control
run
rusage all
meas tran sfp_mean avg v(xdut.sfp) from=2.5u to=3u
meas tran sfn_mean avg v(xdut.sfn) from=2.5u to=3u
meas tran ib_mean avg i(vib) from=2.5u to=3u
let follower_offset_mv = (sfp_mean - sfn_mean)*1e3
let follower_level_v = (sfp_mean + sfn_mean)/2
let ib_ua = ib_mean*1e6
echo "follower_offset_mv = $&follower_offset_mv"
echo "follower_level_v = $&follower_level_v"
echo "ib_ua = $&ib_ua"
.endc
.end
