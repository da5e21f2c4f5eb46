Phase generator at {mchips} Mchip/s

.param mchips=64
.param tchip={1/(mchips*1e6)}
.param tedge=100p
.csparam tchip={tchip}

* SUPPLIES
* Every supply ramps up from zero in 1 ns. With the supplies at their full
* values the operating point fails at ss_cold, transient start included.
Vphases vdd 0 pwl(0 0 1n {vdd})
Vwell well 0 pwl(0 0 1n {vdd})
Vquiet_low quiet_low 0 pwl(0 0 1n 0.1)
Vquiet_sample quiet_sample 0 pwl(0 0 1n 0.7)

* CLOCKS, CODE AND FRAME
* Every input arrives through 100 ohm with 100 ps edges. The first rising
* clock edge starts chip 1 at t = tchip. Generator a runs at a 45 % duty
* cycle, b at 55 % and s at 50 %. CODE by chip is
* 1 1 0 1 0 0 1 0 1 1 1 0 0 1 0 1, and FRAME marks chips 1 to 3, as in reset,
* then chips 8 and 13. CODE moves 0.4 ns after the rising edge and FRAME
* 0.3 ns after the falling edge of the 55 % clock, the later one.
Vclk_a clk_a_source 0 pulse(0 {vdd} {tchip-tedge/2} {tedge} {tedge} {0.45*tchip-tedge} {tchip})
Rclk_a clk_a_source clk_a 100
Vclk_b clk_b_source 0 pulse(0 {vdd} {tchip-tedge/2} {tedge} {tedge} {0.55*tchip-tedge} {tchip})
Rclk_b clk_b_source clk_b 100
Vclk_s clk_s_source 0 pulse(0 {vdd} {tchip-tedge/2} {tedge} {tedge} {0.5*tchip-tedge} {tchip})
Rclk_s clk_s_source clk_s 100
Vcode code_source 0 pwl(
+ 0 0 1n {vdd} {2*tchip+0.4n} {vdd} {2*tchip+0.5n} {0} {3*tchip+0.4n} {0}
+ {3*tchip+0.5n} {vdd} {4*tchip+0.4n} {vdd} {4*tchip+0.5n} {0} {6*tchip+0.4n} {0}
+ {6*tchip+0.5n} {vdd} {7*tchip+0.4n} {vdd} {7*tchip+0.5n} {0} {8*tchip+0.4n} {0}
+ {8*tchip+0.5n} {vdd} {11*tchip+0.4n} {vdd} {11*tchip+0.5n} {0} {13*tchip+0.4n} {0}
+ {13*tchip+0.5n} {vdd} {14*tchip+0.4n} {vdd} {14*tchip+0.5n} {0} {15*tchip+0.4n} {0}
+ {15*tchip+0.5n} {vdd} )
Rcode code_source code 100
Vframe frame_source 0 pwl(
+ 0 {0} {0.55*tchip+0.3n} {0} {0.55*tchip+0.4n} {vdd} {3.55*tchip+0.3n} {vdd}
+ {3.55*tchip+0.4n} {0} {7.55*tchip+0.3n} {0} {7.55*tchip+0.4n} {vdd} {8.55*tchip+0.3n} {vdd}
+ {8.55*tchip+0.4n} {0} {12.55*tchip+0.3n} {0} {12.55*tchip+0.4n} {vdd} {13.55*tchip+0.3n} {vdd}
+ {13.55*tchip+0.4n} {0} )
Rframe frame_source frame 100

* DEVICES UNDER TEST
* Generator s has its PR width capacitors made about 37 times larger, so PR of
* every frame chip runs into the next chip. It must end at that chip's rising
* edge and leave the chip after it in order.
Xphases_a vdd_a 0 clk_a code frame a_ps a_psb a_pc a_pcb a_pip a_pipb a_pin a_pinb a_pr a_prb a_cmp a_cmpb phases
Xphases_b vdd 0 clk_b code frame b_ps b_psb b_pc b_pcb b_pip b_pipb b_pin b_pinb b_pr b_prb b_cmp b_cmpb phases
Xphases_s vdd 0 clk_s code frame s_ps s_psb s_pc s_pcb s_pip s_pipb s_pin s_pinb s_pr s_prb s_cmp s_cmpb phases reset_side=40u

* LOADS
* Each output carries the correlator's switch gates, sources and drains on a
* quiet node. One reset switch pair clears a 10 pF load, which a bench switch
* charges to 120 mV in the second half of chips 7 and 12, so PR of frame
* chips 8 and 13 starts from the highest level the loads reach. The clock
* gates of each comparator (two PMOS tails and 2u of reset NMOS) hang on
* CMP as well as on CMPB.
.subckt phases_load ps psb pc pcb pip pipb pin pinb pr prb cmp cmpb load charge_gate
+ quiet_sample quiet_low charge_level well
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
XLR2N quiet_low pr quiet_low 0 sg13_lv_nmos w=72u l=0.13u ng=24
XLR2P quiet_low prb quiet_low well sg13_lv_pmos w=4u l=0.13u ng=2
XLR1N load pr 0 0 sg13_lv_nmos w=72u l=0.13u ng=24
XLR1P load prb 0 well sg13_lv_pmos w=4u l=0.13u ng=2
XLOAD load 0 cap_cmim w=81.6u l=81.6u
XLCHARGE load charge_gate charge_level 0 sg13_lv_nmos w=24u l=0.13u ng=8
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
.ends phases_load

Vcharge_level charge_level 0 0.12
Vcharge charge_gate 0 pwl(
+ 0 0 {7.6*tchip} 0 {7.6*tchip+0.1n} {vdd} {7.9*tchip} {vdd} {7.9*tchip+0.1n} 0
+ {12.6*tchip} 0 {12.6*tchip+0.1n} {vdd} {12.9*tchip} {vdd} {12.9*tchip+0.1n} 0 )
XLOAD_A a_ps a_psb a_pc a_pcb a_pip a_pipb a_pin a_pinb a_pr a_prb a_cmp a_cmpb a_load charge_gate
+ quiet_sample quiet_low charge_level well phases_load
XLOAD_B b_ps b_psb b_pc b_pcb b_pip b_pipb b_pin b_pinb b_pr b_prb b_cmp b_cmpb b_load charge_gate
+ quiet_sample quiet_low charge_level well phases_load
XLOAD_S s_ps s_psb s_pc s_pcb s_pip s_pipb s_pin s_pinb s_pr s_prb s_cmp s_cmpb s_load charge_gate
+ quiet_sample quiet_low charge_level well phases_load

* Supply current of generator a alone
Vsupply_a vdd_a vdd 0

.tran 50p {16*tchip+3n}
.save v(vdd) v(clk_a) v(clk_b) v(clk_s) i(vsupply_a)
.save v(a_ps) v(a_psb) v(a_pc) v(a_pcb) v(a_pip) v(a_pipb) v(a_pin) v(a_pinb) v(a_pr) v(a_prb) v(a_cmp) v(a_cmpb) v(a_load)
.save v(b_ps) v(b_psb) v(b_pc) v(b_pcb) v(b_pip) v(b_pipb) v(b_pin) v(b_pinb) v(b_pr) v(b_prb) v(b_cmp) v(b_cmpb) v(b_load)
.save v(s_ps) v(s_psb) v(s_pc) v(s_pcb) v(s_pip) v(s_pipb) v(s_pin) v(s_pinb) v(s_pr) v(s_prb) v(s_cmp) v(s_cmpb) v(s_load)

.control
run
* bench/phases.py measures the traces.
wrdata phases.dat v(vdd) v(clk_a) v(clk_b) v(clk_s) i(vsupply_a)
+ v(a_ps) v(a_psb) v(a_pc) v(a_pcb) v(a_pip) v(a_pipb) v(a_pin) v(a_pinb) v(a_pr) v(a_prb) v(a_cmp) v(a_cmpb) v(a_load)
+ v(b_ps) v(b_psb) v(b_pc) v(b_pcb) v(b_pip) v(b_pipb) v(b_pin) v(b_pinb) v(b_pr) v(b_prb) v(b_cmp) v(b_cmpb) v(b_load)
+ v(s_ps) v(s_psb) v(s_pc) v(s_pcb) v(s_pip) v(s_pipb) v(s_pin) v(s_pinb) v(s_pr) v(s_prb) v(s_cmp) v(s_cmpb) v(s_load)
echo "tchip = $&tchip" > phases.times
.endc
.end
