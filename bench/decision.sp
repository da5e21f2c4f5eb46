Norcel decision testbench
.include circuit/norcel.sp
.include bench/offsets.inc
.include bench/pattern_source.sp
.include bench/logic.inc

.param stimulus=1 mchips=64 amplitude=0.1 bridge_delay=0.3n
.param period={1u/mchips} tstart=2n
.param tquiet=392n nreset=0
.param tfast={tquiet}
.param offset={stimulus==3 ? offset_3 : stimulus==4 ? offset_4 : stimulus==5 ? offset_5 : 0}
.param polarity={stimulus==2 ? 0 : 1}
* The reference common mode sits at the extracted core's typical load level
* at the end of a period (30.7 mV at tt), V_th unchanged.
.param vcm=0.2 vthcm=0.031 vth=0.024

* The first rising edge after RST_N rises starts chip 0 of the first period.
* The decision is latched by CMP in chip 0 of the next period.
.csparam period={period}
.csparam supply={vdd}
.csparam stimulus_number={stimulus}
.csparam tchip0={tfast+(nreset+1)*period}
.csparam tdecide={tfast+(nreset+1+127)*period}
* DA and DB are read 1 ns after CMP of the next chip 0 has fallen, near the
* falling clock edge, so the run ends 2.5 ns past that edge.
.param tstop={tfast+(nreset+1+127)*period+0.5*period+2.5n}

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
* The bias takes about 330 ns to start at ss_cold. One clock pulse sets the
* sequencer's outputs out of their unknown state, and the clock then rests
* until the bias has started, since every chip costs the simulator its
* edges. One reset chip at the chip rate compares and resets before release,
* and chip 0 compares and resets again.
VCLK_FIRST clk_first 0 pwl(0 0 {tstart} 0 {tstart+100p} {vdd} {tstart+8n} {vdd} {tstart+8.1n} 0)
VCLK_FAST clk_s clk_first pulse(0 {vdd} {tfast} 100p 100p {period/2-100p} {period})
RCLK clk_s clk 50
VRST rst_n 0 pwl(0 0 {tfast+nreset*period+2n} 0 {tfast+nreset*period+2.1n} {vdd})

* CHIP STREAM
VAMP amp 0 {amplitude}
XSOURCE chip amp inp inn pattern_source vcm={vcm}

* DEVICE UNDER TEST
XDUT vdd 0 inp inn vthp vthn clk code frame da db norcel
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u

.tran 0.2n {tstop} 0 2n uic
.save v(xdut.xcore.outp) v(xdut.xcore.outn) v(da) v(db) i(vdd) v(xdut.cmp)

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
wrdata decision.dat v(xdut.xcore.outp) v(xdut.xcore.outn) v(da) v(db) i(vdd) v(xdut.cmp)
echo "period = $&period" > decision.times
echo "tchip0 = $&tchip0" >> decision.times
echo "tdecide = $&tdecide" >> decision.times
echo "supply = $&supply" >> decision.times
echo "stimulus = $&stimulus_number" >> decision.times
.endc
.end
