Norcel bias testbench
.include circuit/bias.sp
.include circuit/core.sp

* SUPPLY
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10
Vbias_supply vdd vdd_bias 0

* BIAS AND ITS LOAD
XDUT vdd_bias 0 ib bias
Vib ib_load ib 0
* Every switch and both comparators are held idle.
XLOAD vdd 0 inp inn ib_load vthp vthn 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd da db core

* INPUTS AND REFERENCES
Vicm icm 0 0.2
Rinp icm inp 1k
Rinn icm inn 1k
Vthp vthp_s 0 0.043
Vthn vthn_s 0 0.019
Rthp vthp_s vthp 1k
Rthn vthn_s vthn 1k

.save i(vib) i(vbias_supply) v(ib) v(xdut.nr) v(xdut.vgn) v(xdut.vcn) v(xdut.su)
.save @n.xdut.xms1a.nsg13_lv_pmos[ids]
.tran 20n 40u

.control
run
meas tran ib_mean avg i(vib) from=35u to=40u
meas tran supply_mean avg i(vbias_supply) from=35u to=40u
let ib_ua = ib_mean*1e6
let bias_supply_ua = supply_mean*1e6
print ib_ua bias_supply_ua

* OPERATING POINT AT THE END
meas tran ib_port_v find v(ib) at=40u
meas tran resistor_v find v(xdut.nr) at=40u
meas tran vgn_v find v(xdut.vgn) at=40u
meas tran vcn_v find v(xdut.vcn) at=40u
meas tran su_v find v(xdut.su) at=40u
meas tran pullup_a find @n.xdut.xms1a.nsg13_lv_pmos[ids] at=40u
let resistor_mv = resistor_v*1e3
let pullup_ua = abs(pullup_a)*1e6
print resistor_mv pullup_ua
.endc

.end
