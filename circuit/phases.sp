* GATES
.subckt phases_inv in out VDD VSS wn=0.5u wp=1u ng=1
XMN out in VSS VSS sg13_lv_nmos w={wn} l=0.13u ng={ng}   ; sized per instance
XMP out in VDD VDD sg13_lv_pmos w={wp} l=0.13u ng={ng}   ; twice wn for equal edges
.ends phases_inv

.subckt phases_nand2 a b out VDD VSS wn=1u wp=1u
XMNA out a mid VSS sg13_lv_nmos w={wn} l=0.13u ng=1      ; series pair, twice the inverter
XMNB mid b VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1      ; series pair
XMPA out a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
XMPB out b VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1
.ends phases_nand2

.subckt phases_nand3 a b c out VDD VSS
XMNA out a mid1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; three in series
XMNB mid1 b mid2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    ; three in series
XMNC mid2 c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; three in series
XMPA out a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPC out c VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends phases_nand3

* Three series PMOS, with the input that arrives last next to the output
.subckt phases_nor3 a b c out VDD VSS
XMNA out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNC out c VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA mid1 a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; three in series
XMPB mid2 b mid1 VDD sg13_lv_pmos w=3u l=0.13u ng=1     ; three in series
XMPC out c mid2 VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; three in series
.ends phases_nor3

.subckt phases_nor2 a b out VDD VSS wn=0.5u wp=2u
XMNA out a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB out b VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA mid a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
XMPB out b mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
.ends phases_nor2

* Static latch, transparent while g is high, with q following d
.subckt phases_latch d g gb q qb VDD VSS
XMTN d g store VSS sg13_lv_nmos w=0.5u l=0.13u ng=1     ; input gate
XMTP d gb store VDD sg13_lv_pmos w=0.5u l=0.13u ng=1    ; input gate
XMBN qb store VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP qb store VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQN q qb VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP q qb VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN q gb store VSS sg13_lv_nmos w=0.3u l=0.13u ng=1    ; hold gate, off while transparent
XMHP q g store VDD sg13_lv_pmos w=0.3u l=0.13u ng=1     ; hold gate, off while transparent
.ends phases_latch

* Long-channel inverter, one stage of a delay
.subckt phases_slow in out VDD VSS l=0.7u
XMN out in VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1
XMP out in VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1
.ends phases_slow

* Two long-channel inverters, the dead time from PR to PI of chip 0. Every
* dead time is shortest with the ff models at -40 C rather than at ff_hot.
.subckt phases_delay in out VDD VSS
Xstage1 in mid VDD VSS phases_slow
Xstage2 mid out VDD VSS phases_slow
.ends phases_delay

* Dead-time inverter. The long PMOS makes the rising output late, and the
* short NMOS re-arms it at once.
.subckt phases_lag in out VDD VSS l=1u
XMN out in VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMP out in VDD VDD sg13_lv_pmos w=0.3u l={l} ng=1        ; sets the dead time
.ends phases_lag

* Inverter whose falling output is slowed by a kit capacitor. The NMOS sets
* the delay, so a chain of these tracks the reset NMOS over the corners.
.subckt phases_fall in out VDD VSS side=6u
XMN out in VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1
XMP out in VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1        ; quick return
XC out VSS cap_cmim w={side} l={side}
.ends phases_fall


.subckt phases VDD VSS CLK CODE FRAME PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB
+ reset_side=6.6u

* CLOCK
* The sample and steering gates take CLK itself, so the falling edge ends PS
* and the rising edge ends PI one gate after the pin.
Xclock1 CLK clock_n VDD VSS phases_inv wn=0.8u wp=1.6u
Xclock2 clock_n clock_p VDD VSS phases_inv

* SAMPLE
* PS starts a dead time after PC has fallen and ends one gate after the
* falling clock edge. PSB lags PS by three gates, so the NMOS half of each
* sample switch is off, its channel charge taken up by the follower through
* the PMOS half, before the PMOS opens. The PMOS half then sets the sampled
* charge alone. With PSB one gate behind PS the in-phase output fell by
* about 8 %. The dead time to PC starts from the second lag gate, so it runs
* beside the PSB edge rather than after it.
Xsample_gate CLK cancel_off sample_n VDD VSS phases_nand2
Xsample1 sample_n PS VDD VSS phases_inv wn=2u wp=4u                 ; two 1u NMOS gates, the lag, the latch
Xsample_lag1 PS sample_lag VDD VSS phases_inv
Xsample_lag2 sample_lag sample_lag_b VDD VSS phases_inv wn=1u wp=2u
Xsample2 sample_lag_b PSB VDD VSS phases_inv wn=1.5u wp=3u          ; two 2u PMOS gates
Xsample_dead sample_lag_b sample_off VDD VSS phases_lag l=0.75u

* CANCEL
* PC rises a dead time after PS has fallen and falls two gates after the
* rising clock edge, one gate behind PI.
Xcancel_gate clock_n sample_off cancel_n VDD VSS phases_nand2 wn=2u wp=1u
Xcancel1 cancel_n PC VDD VSS phases_inv wn=3u wp=6u                   ; a 1u gate, PCB, the PI gate, a lag
Xcancel2 PC PCB VDD VSS phases_inv                                  ; one 1u gate
Xcancel_lag PC cancel_off VDD VSS phases_lag l=0.95u

* INTEGRATE AND STEERING
* PI follows PC within two gates. Plate B is still falling to VSS as the
* share begins, which leaves the same charge on plate A and the load as with
* PC first. PI ends straight from CLK, so it is off before PC at every corner.
* The code latch is transparent only during PS, so a CODE change on the
* rising clock edge cannot reach PIP or PIN while PI is still high. In a
* frame chip PI also waits until PR has been off for a dead time.
Xintegrate_gate PC reset_done integrate_n VDD VSS phases_nand2 wn=2u wp=2u   ; two NOR3
Xcode_latch CODE PS PSB code_q code_qb VDD VSS phases_latch
Xsteer_plus code_qb CLK integrate_n PIP VDD VSS phases_nor3         ; one 0.5u gate and PIPB
Xsteer_plus_b PIP PIPB VDD VSS phases_inv                           ; one 0.5u gate
Xsteer_minus code_q CLK integrate_n PIN VDD VSS phases_nor3         ; one 0.5u gate and PINB
Xsteer_minus_b PIN PINB VDD VSS phases_inv                          ; one 0.5u gate

* FRAME FLIP-FLOP
* FRAME moves right after the falling clock edge, so it is taken on the
* rising edge, half a chip from either move. The frame then lasts exactly
* one chip and ends at the next rising edge whatever its pulses did.
Xframe_master FRAME clock_n clock_p frame_m frame_mb VDD VSS phases_latch
Xframe_slave frame_m clock_p clock_n frame_q frame_qb VDD VSS phases_latch

* COMPARE
* CMP runs with PS of chip 0, from a dead time after PI of chip 126 to the
* falling clock edge.
Xcompare_gate sample_n frame_qb compare VDD VSS phases_nor2
Xcompare1 compare compare_b VDD VSS phases_inv wn=1.5u wp=3u
Xcompare2 compare_b CMP VDD VSS phases_inv wn=3u wp=6u               ; two comparator clocks
Xcompare3 CMP CMPB VDD VSS phases_inv wn=3u wp=6u                    ; two comparator clocks

* RESET
* PR starts with PC of chip 0, a dead time after CMP has fallen, and ends
* when the start has run through two NMOS-limited falls. PI of chip 0 then
* waits for PR itself to fall and for one dead-time cell. The start drops at
* the rising clock edge, which ends a PR that has overrun the chip.
Xstart_gate clock_n sample_off frame_q start_n VDD VSS phases_nand3
Xstart start_n start VDD VSS phases_inv
Xwidth1 start width1 VDD VSS phases_fall side={reset_side}
Xwidth2 width1 width2 VDD VSS phases_inv wn=0.5u wp=1u
Xwidth3 width2 width3 VDD VSS phases_fall side={reset_side}
Xreset_gate start width3 reset_n VDD VSS phases_nand2
Xreset1 reset_n reset1 VDD VSS phases_inv wn=1u wp=2u                ; taper of about 2.5 a stage
Xreset2 reset1 reset2 VDD VSS phases_inv wn=2.5u wp=5u
Xreset3 reset2 reset3 VDD VSS phases_inv wn=6u wp=12u
* The kit's PMOS model loses current density in fingers much wider than
* 10 um, so the last two stages are split as a layout would draw them. In
* single fingers the rising PR edge took 176 ps at ss_cold.
Xreset4 reset3 reset4 VDD VSS phases_inv wn=14u wp=28u ng=3
Xreset5 reset4 PR VDD VSS phases_inv wn=24u wp=80u ng=8              ; two 72u NMOS gates, about 180 fF, more in inversion
Xreset6 PR PRB VDD VSS phases_inv wn=4u wp=8u                        ; two 4u PMOS gates
Xafter1 width3 PR after1 VDD VSS phases_nor2
Xafter2 after1 after2 VDD VSS phases_delay
Xafter3 after2 after3 VDD VSS phases_inv
Xreset_done_gate frame_q after3 reset_done VDD VSS phases_nand2

.ends phases
