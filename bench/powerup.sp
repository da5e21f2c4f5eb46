decision latches at power-up
.include circuit/bias.sp
.include circuit/core.sp

.param ramp=10u
.param follow=0
.param tstop={ramp+1u}
.csparam tstop={tstop}
.csparam tend={tstop-10n}

* SUPPLY RAMP
Vsupply vsupply 0 pwl(0 0 {ramp} {vdd})
Rsupply vsupply vdd 10

* BIAS AND CORE
* No clock has run yet, so every switch sits idle, with CMPB and the other
* active-low lines following the supply. With follow=0 CMP stays low. With
* follow=1 it follows the supply until the ramp ends, as the phase generator's
* CMP does while its own gates come up, so both second stages evaluate with
* the first stages held in reset, and it then falls.
XBIAS vdd 0 ib bias
XDUT vdd 0 inp inn ib vthp vthn 0 vdd 0 vdd 0 vdd 0 vdd 0 vdd cmp vdd da db core

* CMP
Vwindow window 0 pwl(0 {follow} {ramp} {follow} {ramp+100p} 0)
Bcmp cmp_s 0 v={v(vdd)*v(window)}
Rcmp cmp_s cmp 50
XLDA da 0 cap_cmim w=3.6u l=3.6u
XLDB db 0 cap_cmim w=3.6u l=3.6u

* INPUTS AND REFERENCES
Vicm icm 0 0.2
Rinp icm inp 1k
Rinn icm inn 1k
Vthp vthp_s 0 0.043
Vthn vthn_s 0 0.019
Rthp vthp_s vthp 1k
Rthn vthn_s vthn 1k

.tran {ramp/100} {tstop} 0 20n
.save v(vdd) v(da) v(db) v(cmp)

.control
run
rusage all
* Each latch is judged from the point where the supply reaches 0.3 V, below
* which no gate of the latch conducts. The figure is its highest level as a
* share of the supply there, so under 50 means the latch reads low.
meas tran tlive when v(vdd)=0.3 rise=1
let live = tlive
let da_share = 100*v(da)/(abs(v(vdd)) + 1e-6)
let db_share = 100*v(db)/(abs(v(vdd)) + 1e-6)
meas tran da_peak max da_share from=$&live to=$&tstop
meas tran db_peak max db_share from=$&live to=$&tstop
meas tran da_end find da_share at=$&tend
meas tran db_end find db_share at=$&tend
echo "da_peak_pct = $&da_peak"
echo "db_peak_pct = $&db_peak"
echo "da_end_pct = $&da_end"
echo "db_end_pct = $&db_end"
.endc
.end
