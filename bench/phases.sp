Phase generator at {mchips} Mchip/s

.param mchips=64
.param tchip={1/(mchips*1e6)}

* SUPPLIES
* Every supply ramps up from zero in 1 ns. With the supplies at their full
* values the operating point fails at ss_cold, transient start included.
Vphases vdd 0 pwl(0 0 1n {vdd})
Vwell well 0 pwl(0 0 1n {vdd})
Vquiet_low quiet_low 0 pwl(0 0 1n 0.1)
Vquiet_sample quiet_sample 0 pwl(0 0 1n 0.7)

* CLOCK, CODE AND FRAME
* Every input arrives through 100 ohm with 100 ps edges. The first rising
* clock edge starts chip 1 at t = tchip. CODE by chip is
* 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1, and FRAME marks chips 1 to 3, as in reset,
* then chips 8 and 13.
Vclk clk_source 0 pulse(0 {vdd} {tchip-50p} 100p 100p {tchip/2-100p} {tchip})
Rclk clk_source clk 100
Vcode code_source 0 pwl(
+ 0 0 1n {vdd} {2*tchip+0.4n} {vdd} {2*tchip+0.5n} {0} {3*tchip+0.4n} {0}
+ {3*tchip+0.5n} {vdd} {4*tchip+0.4n} {vdd} {4*tchip+0.5n} {0} {6*tchip+0.4n} {0}
+ {6*tchip+0.5n} {vdd} {7*tchip+0.4n} {vdd} {7*tchip+0.5n} {0} {8*tchip+0.4n} {0}
+ {8*tchip+0.5n} {vdd} {11*tchip+0.4n} {vdd} {11*tchip+0.5n} {0} {13*tchip+0.4n} {0}
+ {13*tchip+0.5n} {vdd} {14*tchip+0.4n} {vdd} {14*tchip+0.5n} {0} {15*tchip+0.4n} {0}
+ {15*tchip+0.5n} {vdd} )
Rcode code_source code 100
Vframe frame_source 0 pwl(
+ 0 {0} {0.5*tchip+0.3n} {0} {0.5*tchip+0.4n} {vdd} {3.5*tchip+0.3n} {vdd}
+ {3.5*tchip+0.4n} {0} {7.5*tchip+0.3n} {0} {7.5*tchip+0.4n} {vdd} {8.5*tchip+0.3n} {vdd}
+ {8.5*tchip+0.4n} {0} {12.5*tchip+0.3n} {0} {12.5*tchip+0.4n} {vdd} {13.5*tchip+0.3n} {vdd}
+ {13.5*tchip+0.4n} {0} )
Rframe frame_source frame 100

* DEVICE UNDER TEST
Xphases vdd 0 clk code frame ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb phases

* SWITCH LOADS
XLS1N quiet_sample ps quiet_sample 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLS1P quiet_sample psb quiet_sample well sg13_lv_pmos w=2u l=0.13u ng=1
XLS2N quiet_sample ps quiet_sample 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLS2P quiet_sample psb quiet_sample well sg13_lv_pmos w=2u l=0.13u ng=1
XLCN quiet_low pc quiet_low 0 sg13_lv_nmos w=1u l=0.13u ng=1
XLCP quiet_low pcb quiet_low well sg13_lv_pmos w=1u l=0.13u ng=1
XLIPN quiet_low pip quiet_low 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLIPP quiet_low pipb quiet_low well sg13_lv_pmos w=0.5u l=0.13u ng=1
XLINN quiet_low pin quiet_low 0 sg13_lv_nmos w=0.5u l=0.13u ng=1
XLINP quiet_low pinb quiet_low well sg13_lv_pmos w=0.5u l=0.13u ng=1
XLR2N quiet_low pr quiet_low 0 sg13_lv_nmos w=24u l=0.13u ng=8
XLR2P quiet_low prb quiet_low well sg13_lv_pmos w=4u l=0.13u ng=2

* RESET LOAD
* One reset switch of the correlator clears a 10 pF load. A bench switch
* charges the load to 120 mV in the second half of chips 7 and 12, so PR of
* frame chips 8 and 13 starts from the highest level the loads reach.
XLR1N load pr 0 0 sg13_lv_nmos w=24u l=0.13u ng=8
XLR1P load prb 0 well sg13_lv_pmos w=4u l=0.13u ng=2
XLOAD load 0 cap_cmim w=81.6u l=81.6u
Vcharge_level charge_level 0 0.12
Vcharge charge_gate 0 pwl(
+ 0 0 {7.55*tchip} 0 {7.55*tchip+0.1n} {vdd} {7.9*tchip} {vdd} {7.9*tchip+0.1n} 0
+ {12.55*tchip} 0 {12.55*tchip+0.1n} {vdd} {12.9*tchip} {vdd} {12.9*tchip+0.1n} 0 )
XLCHARGE load charge_gate charge_level 0 sg13_lv_nmos w=24u l=0.13u ng=8

* COMPARATOR CLOCK LOADS
* The clock gates of each comparator (two PMOS tails and 2u of reset NMOS)
* hang on CMP as well as on CMPB. They take about 23 fF a comparator at 1.2 V,
* more than the 15 fF budget.
XLA1 well cmp well well sg13_lv_pmos w=2u l=0.5u ng=1
XLA2 well cmp well well sg13_lv_pmos w=2u l=0.5u ng=1
XLA3 quiet_low cmp quiet_low 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLB1 well cmp well well sg13_lv_pmos w=2u l=0.5u ng=1
XLB2 well cmp well well sg13_lv_pmos w=2u l=0.5u ng=1
XLB3 quiet_low cmp quiet_low 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLC1 well cmpb well well sg13_lv_pmos w=2u l=0.5u ng=1
XLC2 well cmpb well well sg13_lv_pmos w=2u l=0.5u ng=1
XLC3 quiet_low cmpb quiet_low 0 sg13_lv_nmos w=2u l=0.13u ng=1
XLD1 well cmpb well well sg13_lv_pmos w=2u l=0.5u ng=1
XLD2 well cmpb well well sg13_lv_pmos w=2u l=0.5u ng=1
XLD3 quiet_low cmpb quiet_low 0 sg13_lv_nmos w=2u l=0.13u ng=1

.tran 20p {16*tchip+3n}
.save v(vdd) v(clk) v(ps) v(psb) v(pc) v(pcb) v(pip) v(pipb) v(pin) v(pinb)
.save v(pr) v(prb) v(cmp) v(cmpb) v(load) i(vphases)

.control
run

* LEVELS
let v_supply = vecmax(v(vdd))
let v_half = 0.5*v_supply
let v_low = 0.1*v_supply
let v_high = 0.9*v_supply
let failures = 0

* CHIP EDGES AT THE CLOCK PIN
let chip_start = vector(18)
let k = 1
while k le 16
  let t_edge = -1
  meas tran t_edge when v(clk)=$&v_half rise=$&k > /dev/null
  let failures = failures + (t_edge lt 0)
  let chip_start[k] = t_edge
  let k = k + 1
end
let chip_time = chip_start[9] - chip_start[8]

* PATTERN, BY CHIP
compose code_bits values 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1
compose frame_bits values 0 1 1 1 0 0 0 0 1 0 0 0 0 1 0 0

* PULSES AND EDGES
* Row n holds line n of the lists, column k the pulse that begins in chip k.
* A pair switches on at its earlier 50 % crossing and off at its later one.
* Each window starts where its line is idle. Every crossing is searched only
* once a level or an extreme shows that it exists, so no measurement fails. An
* edge that cannot be found, a runt pulse for one, counts as 1 ns. The search
* for the trailing edge starts no earlier than halfway through the pulse. Both
* ends of an edge are searched from before it, since with reltol = 1e-3 a fast
* edge can pass from below 50 % to above 90 % in one time step.
set highs = ( ps pc pip pin cmp pr )
set lows = ( psb pcb pipb pinb cmpb prb )
compose offsets values 0 0 0.25 0.25 0.25 0 0
let on_time = vector(140)*0
let off_time = vector(140)*0
let pulsed = vector(140)*0
let edge_max = 0
let reach = 0.5n
foreach n 1 2 3 4 5 6
  set high = $highs[$n]
  set low = $lows[$n]
  let k = 2
  while k le 15
    let t_from = chip_start[k] + offsets[$n]*chip_time
    let t_to = t_from + chip_time
    let level_high = 0
    let level_low = 0
    let peak_high = 0
    let dip_low = 0
    meas tran level_high find v($high) at=$&t_from > /dev/null
    meas tran level_low find v($low) at=$&t_from > /dev/null
    meas tran peak_high max v($high) from=$&t_from to=$&t_to > /dev/null
    meas tran dip_low min v($low) from=$&t_from to=$&t_to > /dev/null
    let failures = failures + (level_high gt v_half) + (level_low lt v_half)
    let seen_high = (level_high lt v_half)*(peak_high gt v_half)
    let seen_low = (level_low gt v_half)*(dip_low lt v_half)
    let failures = failures + (seen_high ne seen_low)
    if seen_high*seen_low gt 0
      let rise_high = 0
      let fall_low = 0
      meas tran rise_high when v($high)=$&v_half rise=1 from=$&t_from > /dev/null
      meas tran fall_low when v($low)=$&v_half fall=1 from=$&t_from > /dev/null
      let t_on = rise_high*(rise_high le fall_low) + fall_low*(fall_low lt rise_high)
      let t_to = t_on + 0.9*chip_time
      let dip_high = 2
      let peak_low = -1
      meas tran dip_high min v($high) from=$&t_on to=$&t_to > /dev/null
      meas tran peak_low max v($low) from=$&t_on to=$&t_to > /dev/null
      let ended = (dip_high lt v_half)*(peak_low gt v_half)
      let failures = failures + 1 - ended
      if ended gt 0
        let fall_high = 0
        let rise_low = 0
        meas tran fall_high when v($high)=$&v_half fall=1 from=$&t_on > /dev/null
        meas tran rise_low when v($low)=$&v_half rise=1 from=$&t_on > /dev/null
        let index = $n*20 + k
        let pulsed[index] = 1
        let on_time[index] = t_on
        let off_time[index] = fall_high*(fall_high ge rise_low) + rise_low*(rise_low gt fall_high)

        compose middles values $&rise_high $&fall_low $&fall_high $&rise_low
        compose rising values 1 0 0 1
        set lines = ( $high $low $high $low )
        foreach edge 1 2 3 4
          set line = $lines[$edge]
          let middle = middles[$edge - 1]
          let up = rising[$edge - 1]
          let back = reach
          if $edge gt 2
            let back = reach + ((middle - t_on)/2 - reach)*((middle - t_on)/2 lt reach)
          end
          let t_before = middle - back
          let t_after = middle + reach
          let before = 0
          let extreme = 0
          meas tran before find v($line) at=$&t_before > /dev/null
          if up gt 0
            meas tran extreme max v($line) from=$&middle to=$&t_after > /dev/null
            let found = (before lt v_low)*(extreme gt v_high)
          else
            meas tran extreme min v($line) from=$&middle to=$&t_after > /dev/null
            let found = (before gt v_high)*(extreme lt v_low)
          end
          let edge = 1n
          if found gt 0
            let first = 0
            let last = 0
            if up gt 0
              meas tran first when v($line)=$&v_low rise=1 from=$&t_before > /dev/null
              meas tran last when v($line)=$&v_high rise=1 from=$&t_before > /dev/null
            else
              meas tran first when v($line)=$&v_high fall=1 from=$&t_before > /dev/null
              meas tran last when v($line)=$&v_low fall=1 from=$&t_before > /dev/null
            end
            let edge = last - first
          end
          let edge_max = edge_max + (edge - edge_max)*(edge gt edge_max)
        end
      end
    end
    let k = k + 1
  end
end

* STEERING AND FRAME PULSES
* The idle steering line must stay below 10 % of VDD over the whole
* integrate window, including the clock edge where CODE changes.
let steering_errors = 0
let frame_errors = 0
let sequence_errors = 0
let k = 2
while k le 14
  let t_from = chip_start[k] + 0.25*chip_time
  let t_to = t_from + chip_time
  let peak_plus = -1
  let peak_minus = -1
  let dip_plus = 2
  let dip_minus = 2
  meas tran peak_plus max v(pip) from=$&t_from to=$&t_to > /dev/null
  meas tran peak_minus max v(pin) from=$&t_from to=$&t_to > /dev/null
  meas tran dip_plus min v(pipb) from=$&t_from to=$&t_to > /dev/null
  meas tran dip_minus min v(pinb) from=$&t_from to=$&t_to > /dev/null
  let plus_on = (peak_plus gt v_high)*(dip_plus lt v_low)*pulsed[60 + k]
  let plus_off = (peak_plus lt v_low)*(dip_plus gt v_high)*(1 - pulsed[60 + k])
  let minus_on = (peak_minus gt v_high)*(dip_minus lt v_low)*pulsed[80 + k]
  let minus_off = (peak_minus lt v_low)*(dip_minus gt v_high)*(1 - pulsed[80 + k])
  let right = plus_on*minus_off*(code_bits[k] eq 1) + plus_off*minus_on*(code_bits[k] eq 0)
  let steering_errors = steering_errors + 1 - right

  let t_from = chip_start[k]
  let t_to = chip_start[k + 1]
  let peak_compare = -1
  let peak_reset = -1
  meas tran peak_compare max v(cmp) from=$&t_from to=$&t_to > /dev/null
  meas tran peak_reset max v(pr) from=$&t_from to=$&t_to > /dev/null
  let framed = (peak_compare gt v_high)*(peak_reset gt v_high)*pulsed[100 + k]*pulsed[120 + k]
  let unframed = (peak_compare lt v_low)*(peak_reset lt v_low)*(1 - pulsed[100 + k])*(1 - pulsed[120 + k])
  let right = framed*(frame_bits[k] eq 1) + unframed*(frame_bits[k] eq 0)
  let frame_errors = frame_errors + 1 - right

  let sequence_errors = sequence_errors + 2 - pulsed[20 + k] - pulsed[40 + k]
  let k = k + 1
end

* NON-OVERLAP
* PI of chip k ends after the rising edge of chip k + 1, and PC of chip k
* must outlast it. A missing pulse fails the figure.
let gap_min = 1
let missing = 0
let k = 3
while k le 14
  let pi_now = (4 - code_bits[k])*20 + k
  let pi_before = (4 - code_bits[k - 1])*20 + k - 1
  let ps_on = on_time[20 + k]
  let ps_off = off_time[20 + k]
  let ps_next = on_time[21 + k]
  let pc_on = on_time[40 + k]
  let pc_off = off_time[40 + k]
  let pi_on = on_time[pi_now]
  let pi_off = off_time[pi_now]
  let pi_last = off_time[pi_before]
  let missing = missing + 1 - pulsed[20 + k]*pulsed[21 + k]*pulsed[40 + k]*pulsed[pi_now]*pulsed[pi_before]
  let gap1 = pc_on - ps_off
  let gap2 = ps_next - pc_off
  let gap3 = ps_next - pi_off
  let gap4 = pi_on - ps_off
  compose gaps values $&gap1 $&gap2 $&gap3 $&gap4
  let gap_min = gap_min + (vecmin(gaps) - gap_min)*(vecmin(gaps) lt gap_min)
  let sequence_errors = sequence_errors + (pc_off le pi_off) + (pi_on le pc_on)
  if frame_bits[k] eq 1
    let cmp_on = on_time[100 + k]
    let cmp_off = off_time[100 + k]
    let pr_on = on_time[120 + k]
    let pr_off = off_time[120 + k]
    let missing = missing + 1 - pulsed[100 + k]*pulsed[120 + k]
    let gap1 = cmp_on - pi_last
    let gap2 = pi_on - cmp_off
    let gap3 = pr_on - cmp_off
    let gap4 = pi_on - pr_off
    let gap5 = pr_on - pi_last
    compose gaps values $&gap1 $&gap2 $&gap3 $&gap4 $&gap5
    let gap_min = gap_min + (vecmin(gaps) - gap_min)*(vecmin(gaps) lt gap_min)
  end
  let k = k + 1
end

* TIMES IN CHIP 8
let t_chip = chip_start[8]
let ps_start_ns = (on_time[28] - t_chip)*1e9
let ps_end_ns = (off_time[28] - t_chip)*1e9
let pi_start_ns = (on_time[68] - t_chip)*1e9
let pi_end_ns = (off_time[68] - chip_start[9])*1e9
let cmp_start_ns = (on_time[108] - t_chip)*1e9
let cmp_end_ns = (off_time[108] - t_chip)*1e9
let pr_start_ns = (on_time[128] - t_chip)*1e9
let pr_end_ns = (off_time[128] - t_chip)*1e9

* RESET RESIDUAL
* The load level 150 ps before PR falls through 90 % in frame chips 8 and 13,
* ahead of the switch's own charge injection, which is common to both loads.
let residual_max = 0
foreach k 8 13
  let index = 120 + $k
  let t_on = on_time[index]
  let level = 1
  if pulsed[index] gt 0
    let t_end = t_on
    meas tran t_end when v(pr)=$&v_high fall=1 from=$&t_on > /dev/null
    let t_end = t_end - 150p
    meas tran level find v(load) at=$&t_end > /dev/null
  end
  let residual_max = residual_max + (abs(level) - residual_max)*(abs(level) gt residual_max)
end

* SUPPLY
* Ten chips, two of them frame chips.
let t_from = chip_start[4]
let t_to = chip_start[14]
let supply = 1
meas tran supply avg i(vphases) from=$&t_from to=$&t_to > /dev/null

* FIGURES
let nonoverlap_ns = gap_min*1e9
let edge_ps = edge_max*1e12
if failures + missing gt 0
  let nonoverlap_ns = -1
  let edge_ps = 1e6
end
let chip_ns = chip_time*1e9
let supply_ua = -supply*1e6
print chip_ns nonoverlap_ns edge_ps
print ps_start_ns ps_end_ns pi_start_ns pi_end_ns
print cmp_start_ns cmp_end_ns pr_start_ns pr_end_ns
let cmp_width_ns = cmp_end_ns - cmp_start_ns
let pr_width_ns = pr_end_ns - pr_start_ns
let reset_residual_uv = residual_max*1e6
print cmp_width_ns pr_width_ns reset_residual_uv
print steering_errors frame_errors sequence_errors failures supply_ua
.endc
.end
