* SUPPLY AND BIAS
VDD vdd 0 {vdd}
XBIAS vdd 0 ib bias

* INPUT
* x is the differential input, applied about 0.2 V through 1 kOhm a side.
VX x 0 dc 0 ac 1
EINP inp_s 0 vol = {0.2} + 0.5*v(x)
EINN inn_s 0 vol = {0.2} - 0.5*v(x)
RINP inp_s inp 1k
RINN inn_s inn 1k

* REFERENCES
VTHP vthp_s 0 {vthcm+vth/2}
VTHN vthn_s 0 {vthcm-vth/2}
RTHP vthp_s vthp 1k
RTHN vthn_s vthn 1k

* CONTROL LINES
* Every switch is off to start with, and each analysis below closes one group.
.param sample=0 cancel=0 share=0 clear=0
VPS ps 0 {sample*vdd}
VPSB psb 0 {(1-sample)*vdd}
VPC pc 0 {cancel*vdd}
VPCB pcb 0 {(1-cancel)*vdd}
VPIP pip 0 {share*vdd}
VPIPB pipb 0 {(1-share)*vdd}
VPIN pin 0 0
VPINB pinb 0 {vdd}
VPR pr 0 {clear*vdd}
VPRB prb 0 {(1-clear)*vdd}
VCMP cmp 0 0
VCMPB cmpb 0 {vdd}

* CAPACITANCE PROBES
* The plates and the loads float with their switches open, so 1 GOhm holds
* each at VSS for the operating point. At 1 MHz it reads 0.3 % of C_C.
IPROBEA 0 xdut.xcorr_pa dc 0 ac 0
IPROBEL 0 xdut.outp dc 0 ac 0
IPROBEB 0 xdut.xcorr_pb dc 0 ac 0
RHOLDA xdut.xcorr_pa 0 1g
RHOLDB xdut.xcorr_pb 0 1g
RHOLDP xdut.outp 0 1g
RHOLDN xdut.outn 0 1g

* LEAKAGE PROBE
* Open until the last analysis, which holds OUTP at two levels through it.
VFORCE force 0 dc 0
RFORCE force xdut.outp 1e15

* LATCH STATES
* Both decision latches hold while CMP is low, so the operating point is
* given one of their two states.
.nodeset v(xdut.xcmpa_hold)=0 v(xdut.xcmpa_hold_n)={vdd}
.nodeset v(xdut.xcmpb_hold)=0 v(xdut.xcmpb_hold_n)={vdd}

XDUT vdd 0 inp inn ib vthp vthn ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb da db core

.control
* FOLLOWER SWEEP
dc vx -0.15 0.1501 0.01
wrdata statics_followers.dat v(xdut.xcorr_sfp) v(xdut.xcorr_sfn)

* CAPACITANCES
* A unit AC current at 1 MHz into plate A and then into plate B, both open,
* gives the impedance matrix of the two plates. Then one into OUTP.
alter iprobea acmag=1
ac lin 1 1e6 1e6
let aa_re = real(v(xdut.xcorr_pa))
let aa_im = imag(v(xdut.xcorr_pa))
let ba_re = real(v(xdut.xcorr_pb))
let ba_im = imag(v(xdut.xcorr_pb))
echo "plate_aa_re = $&aa_re" > statics.values
echo "plate_aa_im = $&aa_im" >> statics.values
echo "plate_ba_re = $&ba_re" >> statics.values
echo "plate_ba_im = $&ba_im" >> statics.values
alter iprobea acmag=0
alter iprobeb acmag=1
ac lin 1 1e6 1e6
let ab_re = real(v(xdut.xcorr_pa))
let ab_im = imag(v(xdut.xcorr_pa))
let bb_re = real(v(xdut.xcorr_pb))
let bb_im = imag(v(xdut.xcorr_pb))
echo "plate_ab_re = $&ab_re" >> statics.values
echo "plate_ab_im = $&ab_im" >> statics.values
echo "plate_bb_re = $&bb_re" >> statics.values
echo "plate_bb_im = $&bb_im" >> statics.values
alter iprobeb acmag=0
alter iprobel acmag=1
ac lin 1 1e6 1e6
let load_f = 1/(2*pi*1e6*mag(v(xdut.outp)))
echo "load_f = $&load_f" >> statics.values
alter iprobel acmag=0

* SAMPLE NOISE
* Follower and sample switch noise across C_C, above 1 MHz.
alterparam sample=1
reset
noise v(xdut.xcorr_pa, xdut.xcorr_pb) vx dec 10 1e6 1e11
let sample_noise_v = onoise_total
echo "sample_noise_v = $&sample_noise_v" >> statics.values

* SHARE NOISE
alterparam sample=0
alterparam cancel=1
alterparam share=1
reset
noise v(xdut.xcorr_pa, xdut.outp) vx dec 10 1e6 1e11
let share_noise_v = onoise_total
echo "share_noise_v = $&share_noise_v" >> statics.values

* RESET NOISE
alterparam cancel=0
alterparam share=0
alterparam clear=1
reset
noise v(xdut.outp) vx dec 10 1e6 1e11
let reset_noise_v = onoise_total
echo "reset_noise_v = $&reset_noise_v" >> statics.values

* RESET SWITCH
* With PR closed, a unit AC current into OUTP reads the switches' resistance,
* far below the load's reactance at 1 MHz.
alter iprobel acmag=1
ac lin 1 1e6 1e6
let reset_ohm = real(v(xdut.outp))
echo "reset_ohm = $&reset_ohm" >> statics.values
alter iprobel acmag=0

* LOAD LEAKAGE
* Every switch open, OUTP held at five levels that span the loads in a
* period. The current is the one that the source feeds into OUTP.
alterparam clear=0
reset
alter rforce=1
alter vforce dc=-0.05
op
let leak = -i(vforce)
echo "leak_0_a = $&leak" >> statics.values
alter vforce dc=0
op
let leak = -i(vforce)
echo "leak_1_a = $&leak" >> statics.values
alter vforce dc=0.05
op
let leak = -i(vforce)
echo "leak_2_a = $&leak" >> statics.values
alter vforce dc=0.1
op
let leak = -i(vforce)
echo "leak_3_a = $&leak" >> statics.values
alter vforce dc=0.15
op
let leak = -i(vforce)
echo "leak_4_a = $&leak" >> statics.values
.endc
.end
