comparator threshold, offset and decision time
.include circuit/comparator.sp

.param T=15.625n

* SUPPLIES
VDDC vddc 0 {vdd}
VDDL vddl 0 {vdd}

* CLOCKS
* One evaluation per chip as in reset, then CMP stays low for the idle current.
VCMP cmpsrc 0 pulse(0 {vdd} 0.45n 0.1n 0.1n 1.9n {T} 568)
VCMPB cmpbsrc 0 pulse({vdd} 0 0.45n 0.1n 0.1n 1.9n {T} 568)
RCMP cmpsrc cmp 50
RCMPB cmpbsrc cmpb 50

* INPUTS
* Segments of 92 evaluations settle for 8 and then ramp the difference by
* 0.25 mV per evaluation. The first five sit at common modes of 0, 36, 60, 90
* and 120 mV, the sixth measures the offset at 36 mV, and the last 16
* evaluations hold 24 mV at 36 mV.
VINP inpsrc 0 pwl(
+ 0 7m {8*T} 7m {88*T} 17m
+ {92*T} 17m {92*T+1n} 43m {100*T} 43m {180*T} 53m
+ {184*T} 53m {184*T+1n} 67m {192*T} 67m {272*T} 77m
+ {276*T} 77m {276*T+1n} 97m {284*T} 97m {364*T} 107m
+ {368*T} 107m {368*T+1n} 127m {376*T} 127m {456*T} 137m
+ {460*T} 137m {460*T+1n} 31m {468*T} 31m {548*T} 41m
+ {552*T} 41m {552*T+1n} 48m {568*T} 48m)
VINN innsrc 0 pwl(
+ 0 -7m {8*T} -7m {88*T} -17m
+ {92*T} -17m {92*T+1n} 29m {100*T} 29m {180*T} 19m
+ {184*T} 19m {184*T+1n} 53m {192*T} 53m {272*T} 43m
+ {276*T} 43m {276*T+1n} 83m {284*T} 83m {364*T} 73m
+ {368*T} 73m {368*T+1n} 113m {376*T} 113m {456*T} 103m
+ {460*T} 103m {460*T+1n} 41m {468*T} 41m {548*T} 31m
+ {552*T} 31m {552*T+1n} 24m {568*T} 24m)
RINP inpsrc inp 1k
RINN innsrc inn 1k
XCLP inp 0 cap_cmim w=81.6u l=81.6u                        ; 10 pF load
XCLN inn 0 cap_cmim w=81.6u l=81.6u                        ; 10 pF load

* REFERENCES
* The reference sits at the core's 36 mV common mode. REFP = REFN in the
* offset segment. In the last segment the difference alternates between 29
* and 19 mV (5 mV either side of the input) for the decision time. Steps land
* 5 ns after an evaluation starts.
VREFP refpsrc 0 pwl(
+ 0 48m {460*T+5n} 48m {460*T+6n} 36m {552*T+5n} 36m {552*T+6n} 50.5m
+ {560*T+5n} 50.5m {560*T+6n} 45.5m {561*T+5n} 45.5m {561*T+6n} 50.5m
+ {562*T+5n} 50.5m {562*T+6n} 45.5m {563*T+5n} 45.5m {563*T+6n} 50.5m
+ {564*T+5n} 50.5m {564*T+6n} 45.5m {565*T+5n} 45.5m {565*T+6n} 50.5m
+ {566*T+5n} 50.5m {566*T+6n} 45.5m {567*T+5n} 45.5m {567*T+6n} 50.5m)
VREFN refnsrc 0 pwl(
+ 0 24m {460*T+5n} 24m {460*T+6n} 36m {552*T+5n} 36m {552*T+6n} 21.5m
+ {560*T+5n} 21.5m {560*T+6n} 26.5m {561*T+5n} 26.5m {561*T+6n} 21.5m
+ {562*T+5n} 21.5m {562*T+6n} 26.5m {563*T+5n} 26.5m {563*T+6n} 21.5m
+ {564*T+5n} 21.5m {564*T+6n} 26.5m {565*T+5n} 26.5m {565*T+6n} 21.5m
+ {566*T+5n} 21.5m {566*T+6n} 26.5m {567*T+5n} 26.5m {567*T+6n} 21.5m)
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
save v(inp) v(inn) v(refp) v(refn) v(q) v(cmp) v(vddc) i(vddc)
tran 62.5p 9.1875u
rusage all

* SUPPLY AND KICKBACK
meas tran vsup find v(vddc) at=1n
meas tran isup avg i(vddc) from=0 to=8.875u
meas tran iidle avg i(vddc) from=9.0875u to=9.1875u
meas tran kick_refp pp v(refp) from=31.25n to=46.875n
meas tran kick_inp pp v(inp) from=31.25n to=46.875n
let half = vsup/2
let supply_ua = -isup*1e6
let idle_na = -iidle*1e9
let kickback_ref_mv = kick_refp*1e3
let kickback_in_uv = kick_inp*1e6
echo "supply_ua = $&supply_ua"
echo "idle_na = $&idle_na"
echo "kickback_ref_mv = $&kickback_ref_mv"
echo "kickback_in_uv = $&kickback_in_uv"

* DECISION TIME
* Measured only where the sampled Q shows the toggle, so a failed measure
* never reaches a figure.
meas tran q564 find v(q) at=8.821875u
meas tran q565 find v(q) at=8.8375u
meas tran q566 find v(q) at=8.853125u
let vin = v(inp) - v(inn)
let vref = v(refp) - v(refn)
meas tran vin565 find vin at=8.8286875u
meas tran vref565 find vref at=8.8286875u
let overdrive_mv = 1000*(vin565 - vref565)
let delay_rise_ns = 999
let delay_fall_ns = 999
if (q564 < half) & (q565 > half)
  meas tran trise trig v(cmp) val=$&half rise=1 td=8.828125u targ v(q) val=$&half rise=1 td=8.828125u
  let delay_rise_ns = trise*1e9
end
if (q565 > half) & (q566 < half)
  meas tran tfall trig v(cmp) val=$&half rise=1 td=8.84375u targ v(q) val=$&half fall=1 td=8.84375u
  let delay_fall_ns = tfall*1e9
end
let delay_ns = delay_rise_ns
if delay_fall_ns > delay_ns
  let delay_ns = delay_fall_ns
end
echo "delay_ns = $&delay_ns"
echo "delay_rise_ns = $&delay_rise_ns"
echo "delay_fall_ns = $&delay_fall_ns"
echo "overdrive_mv = $&overdrive_mv"

* SAMPLES AT EVERY EVALUATION
* The input is read as CMP crosses half supply, Q 10 ns later.
set halfv = "$&half"
linearize v(inp) v(inn) v(q)
let half = $halfv
let vd = v(inp) - v(inn)
let qv = v(q)

* THRESHOLD SEARCH
* A segment whose Q starts high or never trips reports 999.
let seg = 0
while seg < 6
  let k = seg*92 + 8
  let kend = seg*92 + 91
  let trip = 999
  if qv[(k-1)*250 + 160] < half
    while (k <= kend) & (trip = 999)
      if qv[k*250 + 160] > half
        let trip = 500*(vd[k*250 + 9] + vd[(k-1)*250 + 9])
      end
      let k = k + 1
    end
  end
  if seg = 0
    let thr_cm0_mv = trip
  end
  if seg = 1
    let thr_cm36_mv = trip
  end
  if seg = 2
    let thr_cm60_mv = trip
  end
  if seg = 3
    let thr_cm90_mv = trip
  end
  if seg = 4
    let thr_cm120_mv = trip
  end
  if seg = 5
    let offset_mv = trip
  end
  let seg = seg + 1
end
let error = abs(thr_cm0_mv - 24)
if abs(thr_cm36_mv - 24) > error
  let error = abs(thr_cm36_mv - 24)
end
if abs(thr_cm60_mv - 24) > error
  let error = abs(thr_cm60_mv - 24)
end
if abs(thr_cm90_mv - 24) > error
  let error = abs(thr_cm90_mv - 24)
end
if abs(thr_cm120_mv - 24) > error
  let error = abs(thr_cm120_mv - 24)
end
let threshold_error_pct = error/24*100
echo "thr_cm0_mv = $&thr_cm0_mv"
echo "thr_cm36_mv = $&thr_cm36_mv"
echo "thr_cm60_mv = $&thr_cm60_mv"
echo "thr_cm90_mv = $&thr_cm90_mv"
echo "thr_cm120_mv = $&thr_cm120_mv"
echo "threshold_error_pct = $&threshold_error_pct"
echo "offset_mv = $&offset_mv"
.endc
.end
