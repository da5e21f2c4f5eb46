comparator offset at the core's common mode
.include circuit/comparator.sp

.param T=15.625n

* SUPPLIES
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* CLOCKS
VCMP cmpsrc 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 1.9n {T} 105)
VCMPB cmpbsrc 0 pulse({vdd} 0 0.45n 0.1n 0.1n 1.9n {T} 105)
RCMP cmpsrc cmp 50
RCMPB cmpbsrc cmpb 50

* INPUTS
* Eight evaluations settle, then the difference ramps from -12 to +12 mV by
* 0.25 mV per evaluation about 36 mV.
VINP inpsrc 0 pwl(0 30m {8*T} 30m {104*T} 42m)
VINN innsrc 0 pwl(0 42m {8*T} 42m {104*T} 30m)
RINP inpsrc inp 1k
RINN innsrc inn 1k
XCLP inp 0 cap_cmim w=81.6u l=81.6u                        ; 10 pF load
XCLN inn 0 cap_cmim w=81.6u l=81.6u                        ; 10 pF load

* REFERENCES
VREFP refpsrc 0 36m
VREFN refnsrc 0 36m
RREFP refpsrc refp 1k
RREFN refnsrc refn 1k
XCRP refp 0 cap_cmim w=25.5u l=25.5u                       ; 1 pF decoupling
XCRN refn 0 cap_cmim w=25.5u l=25.5u                       ; 1 pF decoupling

* DEVICE UNDER TEST
XDUT vddc 0 inp inn refp refn cmp cmpb q comparator

* OUTPUT LOAD
XCQ q 0 cap_cmim w=3.6u l=3.6u                             ; 20 fF wire
XMLP qb q vddl vddl sg13_lv_pmos w=2u l=0.13u ng=1
XMLN qb q 0 0 sg13_lv_nmos w=1u l=0.13u ng=1

.control
save v(inp) v(inn) v(q) v(vddc)
tran 62.5p 1.65u
rusage all
meas tran vsup find v(vddc) at=1n
let half = vsup/2

* SAMPLES AT EVERY EVALUATION
* The input is read as CMP crosses half supply, Q 10 ns later.
set halfv = "$&half"
linearize v(inp) v(inn) v(q)
let half = $halfv
let vd = v(inp) - v(inn)
let qv = v(q)

* TRIP SEARCH
* Q high at the first evaluation of the ramp, or no trip, reports 999.
let k = 8
let offset_mv = 999
if qv[7*250 + 160] < half
  while (k <= 104) & (offset_mv = 999)
    if qv[k*250 + 160] > half
      let offset_mv = 500*(vd[k*250 + 9] + vd[(k-1)*250 + 9])
    end
    let k = k + 1
  end
end
echo "offset_mv = $&offset_mv"
.endc
.end
