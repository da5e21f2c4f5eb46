* SUPPLY, BIAS AND REFERENCES
VDD vdd 0 pwl(0 0 1n {vdd})
XBIAS vdd 0 ib bias
VTHP vthp_s 0 {vthcm+vth/2}
VTHN vthn_s 0 {vthcm-vth/2}
RTHP vthp_s vthp 1k
RTHN vthn_s vthn 1k

* IDLE LINES
* Sample, cancel, steering and reset switches stay open. The inputs sit at
* their common mode.
VINP inp_s 0 {vcm}
VINN inn_s 0 {vcm}
RINP inp_s inp 1k
RINN inn_s inn 1k
VPS ps 0 0
VPSB psb 0 {vdd}
VPC pc 0 0
VPCB pcb 0 {vdd}
VPIP pip 0 0
VPIPB pipb 0 {vdd}
VPIN pin 0 0
VPINB pinb 0 {vdd}
VPR pr 0 0
VPRB prb 0 {vdd}

* COMPARE STROBE
* Timed as the phase generator's CMP at tt, through 50 Ohm.
VCMP cmp_s 0 pulse(0 {vdd} {tfirst+1.15n} 0.1n 0.1n 1.6n {period})
VCMPB cmpb_s 0 pulse({vdd} 0 {tfirst+1.15n} 0.1n 0.1n 1.6n {period})
RCMP cmp_s cmp 50
RCMPB cmpb_s cmpb 50

* DEVICE UNDER TEST
XDUT vdd 0 inp inn ib vthp vthn ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb da db core
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u

* SEARCH
* Written by the model for each search: the loads are driven to cm + d/2 and
* cm - d/2, swapped while comparator B is searched.
