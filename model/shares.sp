* SUPPLY AND REFERENCES
* The supply rises from zero because the operating point at full supply does
* not converge at ss_cold.
VDD vdd 0 pwl(0 0 1n {vdd})
VTHP vthp_s 0 {vthcm+vth/2}
VTHN vthn_s 0 {vthcm-vth/2}
RTHP vthp_s vthp 1k
RTHN vthn_s vthn 1k

* CLOCK
* The clock starts once the bias has settled, which saves the slow reset
* chips of the decision bench. The first chip is a reset chip.
VCLK clk_s 0 pulse(0 {vdd} {tstart} 100p 100p {period/2-100p} {period})
RCLK clk_s clk 50

* CODE, FRAME AND INPUT
* Written per chip by the model, with the sequencer's edges and 100 ps ramps.
RCODE code_s code 100
RFRAME frame_s frame 100
EINP inp_s 0 vol = {vcm} + 0.5*v(x)
EINN inn_s 0 vol = {vcm} - 0.5*v(x)
RINP inp_s inp 1k
RINN inn_s inn 1k

* DEVICE UNDER TEST
XBIAS vdd 0 ib bias
XPHASES vdd 0 clk code frame ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb phases
XDUT vdd 0 inp inn ib vthp vthn ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb da db core
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u
