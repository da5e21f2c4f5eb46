Norcel bias start-up testbench
.include circuit/bias.sp
.include circuit/core.sp

* SUPPLY RAMP
Vsupply vsupply 0 pwl(0 0 10u {vdd})
Rsupply vsupply vdd 10

* BIAS AND ITS LOAD
XDUT vdd 0 ib bias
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

* The injector's drain current is read from the kit device inside XMS3.
.save i(vib) @n.xdut.xms3.nsg13_lv_nmos[ids]
.tran 20n 30u

.control
run
* ngspice reports only wall time, so its own CPU time is read from /proc
* for the CPU table that CI prints.
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read(); s = s if 'ngspice' in s.split(')')[0] else open('/proc/%s/stat' % s.rsplit(')', 1)[1].split()[1]).read(); f = s.rsplit(')', 1)[1].split(); print('ngspice CPU seconds:', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
wrdata startup_trace.txt i(vib) @n.xdut.xms3.nsg13_lv_nmos[ids]
.endc

.end
