Norcel linearity testbench
.include circuit/norcel.sp
.include bench/pattern_source.sp
.include bench/logic.inc

.param mchips=64 bridge_delay=0.3n offset=0 polarity=1
.param period={1u/mchips} tstart=2n
.param tquiet=392n nreset=0
.param tfast={tquiet}
.param amplitude_1=0.02 amplitude_2=0.06 amplitude_3=0.1 amplitude_4=0.15
* The reference common mode sits at the extracted core's typical load level
* at the end of a period (30.7 mV at tt), V_th unchanged.
.param vcm=0.2 vthcm=0.031 vth=0.024

* One in-phase period at each amplitude, back to back after reset. The
* amplitude steps between chip 126's sample and chip 0's.
.param tchip0={tfast+(nreset+1)*period}
.param tcode={127*period}
.csparam period={period}
.csparam supply={vdd}
.csparam tchip0={tchip0}
.csparam amplitude_1={amplitude_1}
.csparam amplitude_2={amplitude_2}
.csparam amplitude_3={amplitude_3}
.csparam amplitude_4={amplitude_4}
.param tstop={tchip0+4*tcode+0.45*period}

* SUPPLY AND REFERENCES
* The supply rises from zero and the transient starts from zero everywhere
* (uic), because the operating point at full supply does not converge at
* ss_cold and its fallback costs several CPU seconds.
VDD vdd 0 pwl(0 0 1n {vdd})
VTHP vthp_s 0 {vthcm+vth/2}
VTHN vthn_s 0 {vthcm-vth/2}
RTHP vthp_s vthp 1k
RTHN vthn_s vthn 1k

* CLOCK AND RESET
* One clock pulse, a rest while the bias starts and one reset chip at the
* chip rate, as in the decision bench.
VCLK_FIRST clk_first 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+8n} {vdd} {tstart+8.1n} 0)
VCLK_FAST clk_s clk_first pulse(0 {vdd} {tfast} 100p 100p {period/2-100p} {period})
RCLK clk_s clk 50
VRST rst_n 0 pwl(0 0 {tfast+nreset*period+2n} 0 {tfast+nreset*period+2.1n} {vdd})

* CHIP STREAM
VAMP amp 0 pwl(0 {amplitude_1}
+ {tchip0+tcode-2n} {amplitude_1} {tchip0+tcode-1.9n} {amplitude_2}
+ {tchip0+2*tcode-2n} {amplitude_2} {tchip0+2*tcode-1.9n} {amplitude_3}
+ {tchip0+3*tcode-2n} {amplitude_3} {tchip0+3*tcode-1.9n} {amplitude_4})
XSOURCE chip amp inp inn pattern_source vcm={vcm}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn vthp vthn clk code frame da db norcel
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u

.tran 0.2n {tstop} 0 2n uic
.save v(xdut.xcore.outp) v(xdut.xcore.outn)

.control
* XSPICE drops trtol to 1 whenever an A device is present, which triples the
* run time. 2 matches the trtol option of the analog-only benches. At 3 and 4
* the output at ff_hot moved by 0.49 % against reltol = 1e-4 and at 5 by
* 1.2 %, because the sampled charge depends on how finely the simulator
* follows the PSB edge.
set xtrtol=2
run
* ngspice reports only wall time, so its own CPU time is read from /proc
* for the CPU table that CI prints.
shell python3 -c "import os; p = os.getppid(); s = open('/proc/%d/stat' % p).read(); s = s if 'ngspice' in s.split(')')[0] else open('/proc/%s/stat' % s.rsplit(')', 1)[1].split()[1]).read(); f = s.rsplit(')', 1)[1].split(); print('ngspice CPU seconds:', (int(f[11]) + int(f[12])) / os.sysconf('SC_CLK_TCK'))"
wrdata linearity.dat v(xdut.xcore.outp) v(xdut.xcore.outn)
echo "period = $&period" > linearity.times
echo "tchip0 = $&tchip0" >> linearity.times
echo "supply = $&supply" >> linearity.times
echo "amplitude_1 = $&amplitude_1" >> linearity.times
echo "amplitude_2 = $&amplitude_2" >> linearity.times
echo "amplitude_3 = $&amplitude_3" >> linearity.times
echo "amplitude_4 = $&amplitude_4" >> linearity.times
.endc
.end
