Comparator trip points at the core
.include circuit/bias.sp
.include circuit/core.sp

* Chip k starts at t0 + k T, once the bias has started with the loads held in
* reset. The first sequence clears the loads in chip 0, sets OUTN with nset
* shares through PIN and then ramps OUTP with nramp shares through PIP. Both
* comparators evaluate in the last nramp - nskip + 1 chips, where DA trips.
* The second sequence, from chip kb, exchanges the loads so that DB trips.
.param T=15.625n t0=1u nset=52 nramp=150 nskip=75 vdiff=0.05
.param kb={nset+nramp+1} nchips={2*kb} nwindow={nramp-nskip+1}
.param tb={t0+kb*T}
.param tstop={t0+nchips*T+1n}
.csparam period={T}
.csparam tstart={t0}
.csparam nset={nset}
.csparam nramp={nramp}
.csparam nskip={nskip}
.csparam supply={vdd}

* SUPPLY AND BIAS
VDD vdd 0 pwl(0 0 1n {vdd})
VHIGH high 0 pwl(0 0 1n {vdd})
XBIAS vdd 0 ib bias

* INPUTS AND REFERENCES
VINP inp_s 0 {0.2+vdiff/2}
VINN inn_s 0 {0.2-vdiff/2}
RINP inp_s inp 1k
RINN inn_s inn 1k
VTHP vthp_s 0 0.048
VTHN vthn_s 0 0.024
RTHP vthp_s vthp 1k
RTHN vthn_s vthn 1k

* PHASES
* Timed as the phase generator times them at tt. A line that is active in two
* stretches of chips is the sum of two pulse sources in series, and every
* line reaches the core through 50 ohm.

* SAMPLE AND CANCEL
VPS ps_s 0 pulse(0 {vdd} {t0+0.85n} 0.1n 0.1n 7.0n {T} {nchips})
VPSB psb_s high pulse(0 {-vdd} {t0+0.85n} 0.1n 0.1n 7.0n {T} {nchips})
VPC pc_s high pulse(0 {-vdd} {t0+0.45n} 0.1n 0.1n 7.8n {T} {nchips})
VPCB pcb_s 0 pulse(0 {vdd} {t0+0.45n} 0.1n 0.1n 7.8n {T} {nchips})

* STEERING
VPIP1 pip_1 0 pulse(0 {vdd} {t0+nset*T+8.95n} 0.1n 0.1n 6.725n {T} {nramp})
VPIP2 pip_s pip_1 pulse(0 {vdd} {tb+8.95n} 0.1n 0.1n 6.725n {T} {nset})
VPIPB1 pipb_1 high pulse(0 {-vdd} {t0+nset*T+8.95n} 0.1n 0.1n 6.725n {T} {nramp})
VPIPB2 pipb_s pipb_1 pulse(0 {-vdd} {tb+8.95n} 0.1n 0.1n 6.725n {T} {nset})
VPIN1 pin_1 0 pulse(0 {vdd} {t0+8.95n} 0.1n 0.1n 6.725n {T} {nset})
VPIN2 pin_s pin_1 pulse(0 {vdd} {tb+nset*T+8.95n} 0.1n 0.1n 6.725n {T} {nramp})
VPINB1 pinb_1 high pulse(0 {-vdd} {t0+8.95n} 0.1n 0.1n 6.725n {T} {nset})
VPINB2 pinb_s pinb_1 pulse(0 {-vdd} {tb+nset*T+8.95n} 0.1n 0.1n 6.725n {T} {nramp})

* RESET AND COMPARE
VPR1 pr_1 0 pwl(0 0 1n {vdd} {t0+7.95n} {vdd} {t0+8.05n} 0)
VPR2 pr_s pr_1 pulse(0 {vdd} {tb+3.45n} 0.1n 0.1n 4.45n {T} 1)
VPRB1 prb_1 0 pwl(0 0 {t0+7.95n} 0 {t0+8.05n} {vdd})
VPRB2 prb_s prb_1 pulse(0 {-vdd} {tb+3.45n} 0.1n 0.1n 4.45n {T} 1)
VCMP1 cmp_1 0 pulse(0 {vdd} {t0+1.15n} 0.1n 0.1n 1.6n {kb*T} 2)
VCMP2 cmp_2 cmp_1 pulse(0 {vdd} {t0+(nset+nskip)*T+1.15n} 0.1n 0.1n 1.6n {T} {nwindow})
VCMP3 cmp_s cmp_2 pulse(0 {vdd} {tb+(nset+nskip)*T+1.15n} 0.1n 0.1n 1.6n {T} {nwindow})
VCMPB1 cmpb_1 high pulse(0 {-vdd} {t0+1.15n} 0.1n 0.1n 1.6n {kb*T} 2)
VCMPB2 cmpb_2 cmpb_1 pulse(0 {-vdd} {t0+(nset+nskip)*T+1.15n} 0.1n 0.1n 1.6n {T} {nwindow})
VCMPB3 cmpb_s cmpb_2 pulse(0 {-vdd} {tb+(nset+nskip)*T+1.15n} 0.1n 0.1n 1.6n {T} {nwindow})

* DRIVERS
RPS ps_s ps 50
RPSB psb_s psb 50
RPC pc_s pc 50
RPCB pcb_s pcb 50
RPIP pip_s pip 50
RPIPB pipb_s pipb 50
RPIN pin_s pin 50
RPINB pinb_s pinb 50
RPR pr_s pr 50
RPRB prb_s prb 50
RCMP cmp_s cmp 50
RCMPB cmpb_s cmpb 50

* DEVICE UNDER TEST
XDUT vdd 0 inp inn ib vthp vthn ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb da db core
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u

.tran 0.2n {tstop}
.save v(xdut.outp) v(xdut.outn) v(da) v(db) v(vthp) v(vthn)

.control
run
rusage all
wrdata threshold.dat v(xdut.outp) v(xdut.outn) v(da) v(db) v(vthp) v(vthn)
echo "period = $&period" > threshold.times
echo "tstart = $&tstart" >> threshold.times
echo "nset = $&nset" >> threshold.times
echo "nramp = $&nramp" >> threshold.times
echo "nskip = $&nskip" >> threshold.times
echo "supply = $&supply" >> threshold.times
.endc
.end
