* GATES
.subckt phases_inv in out VDD VSS wn=0.5u wp=1u
XMN out in VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1      ; sized per instance
XMP out in VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; twice wn for equal edges
.ends phases_inv

.subckt phases_nand2 a b out VDD VSS
XMNA out a mid VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; series pair, twice the inverter
XMNB mid b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1        ; series pair
XMPA out a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends phases_nand2

.subckt phases_nand3 a b c out VDD VSS
XMNA out a mid1 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; three in series
XMNB mid1 b mid2 VSS sg13_lv_nmos w=1.5u l=0.13u ng=1    ; three in series
XMNC mid2 c VSS VSS sg13_lv_nmos w=1.5u l=0.13u ng=1     ; three in series
XMPA out a VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPB out b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMPC out c VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
.ends phases_nand3

.subckt phases_nor2 a b out VDD VSS wn=0.5u wp=2u
XMNA out a VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMNB out b VSS VSS sg13_lv_nmos w={wn} l=0.13u ng=1
XMPA mid a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
XMPB out b mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
.ends phases_nor2

* out = not (a1 and a2 or b)
.subckt phases_aoi21 a1 a2 b out VDD VSS
XMNA1 out a1 mid VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; series pair
XMNA2 mid a2 VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1     ; series pair
XMNB out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPB top b VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1       ; series with a1 or a2
XMPA1 out a1 top VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; series with b
XMPA2 out a2 top VDD sg13_lv_pmos w=2u l=0.13u ng=1     ; series with b
.ends phases_aoi21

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

* Long-channel stage that a short-channel input b returns high at once
.subckt phases_slow_nand a b out VDD VSS l=0.7u
XMNA out a mid VSS sg13_lv_nmos w=0.3u l={l} ng=1
XMNB mid b VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMPA out a VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1
XMPB out b VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1        ; fast return
.ends phases_slow_nand

* Two long-channel inverters. One cell sets each dead time, which is
* shortest with the ff models at -40 C rather than at ff_hot.
.subckt phases_delay in out VDD VSS l=0.7u
Xstage1 in mid VDD VSS phases_slow l={l}
Xstage2 mid out VDD VSS phases_slow l={l}
.ends phases_delay


.subckt phases VDD VSS CLK CODE FRAME PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB
+ l_cmp_delay=0.15u l_cmp_width=3.2u l_pr_delay=0.2u l_pr_width=5.85u l_pi_delay=0.6u

* CLOCK BUFFER
Xclock1 CLK clock_n VDD VSS phases_inv wn=0.8u wp=1.6u             ; fans out to three gates
Xclock2 clock_n clock_p VDD VSS phases_inv

* SAMPLE
* PS waits for PC, delayed, so it starts only once PC and PI are off. PSB
* lags PS by two gates, so the NMOS half of each sample switch is off, its
* channel charge taken up by the SF through the PMOS half, before the PMOS
* opens. The PMOS half then sets the sampled charge alone at every corner.
* PSB is driven hard, since its edge sets how much of that channel charge
* lands on C_C.
Xsample_gate clock_p cancel_off sample_n VDD VSS phases_nand2
Xsample1 sample_n PS VDD VSS phases_inv wn=1.5u wp=3u               ; two 1u NMOS gates
Xsample_lag1 PS sample_lag VDD VSS phases_inv
Xsample_lag2 sample_lag sample_lag_b VDD VSS phases_inv wn=1u wp=2u
Xsample2 sample_lag_b PSB VDD VSS phases_inv wn=1.5u wp=3u          ; two 2u PMOS gates
Xsample_delay PSB sample_off VDD VSS phases_delay

* CANCEL
* PC rises once PSB has risen and holds until the integrate phase has fallen,
* whatever the clock does.
Xcancel_gate clock_n sample_off integrate cancel_n VDD VSS phases_aoi21
Xcancel1 cancel_n PC VDD VSS phases_inv wn=1u wp=2u                 ; a 1u gate, the PI gate
Xcancel2 PC PCB VDD VSS phases_inv                                  ; one 1u gate, a delay cell
Xcancel_delay PCB cancel_off VDD VSS phases_delay

* INTEGRATE AND STEERING
* PI follows PC within two gates. Plate B is still falling to VSS as the
* share begins, which leaves the same charge on plate A and the load as with
* PC first, and one burst of edges replaces two.
* The code latch is transparent only during PS, so a CODE change on the
* rising clock edge cannot reach PIP or PIN while PI is still high. In a
* frame chip PI also waits until PR has been off for a dead time.
Xintegrate_gate clock_n PC reset_done integrate_n VDD VSS phases_nand3
Xintegrate1 integrate_n integrate VDD VSS phases_inv
Xcode_latch CODE PS PSB code_q code_qb VDD VSS phases_latch
Xsteer_plus integrate_n code_qb PIP VDD VSS phases_nor2              ; one 0.5u gate and PIPB
Xsteer_plus_b PIP PIPB VDD VSS phases_inv                           ; one 0.5u gate
Xsteer_minus integrate_n code_q PIN VDD VSS phases_nor2             ; one 0.5u gate and PINB
Xsteer_minus_b PIN PINB VDD VSS phases_inv                          ; one 0.5u gate

* FRAME WINDOW
* FRAME is latched while PI is high, since it moves right after the falling
* clock edge and must hold still from the end of PI in chip 126 to the start
* of PI in chip 0. The window is open between those two edges.
Xframe_latch FRAME integrate integrate_n frame_q frame_qb VDD VSS phases_latch
Xwindow_gate integrate frame_qb window VDD VSS phases_nor2 wn=1u wp=4u ; six gates

* FRAME PULSES
* A chain of long-channel stages times every edge from the opening of the
* window. Even taps follow the window and odd taps are its complement. The
* two width stages return high as soon as the window closes, because at
* 128 Mchip/s in reset the window stays closed for only about 1 ns.
Xtap1 window tap1 VDD VSS phases_slow l={l_cmp_delay}                ; CMP after PI
Xtap2 tap1 tap2 VDD VSS phases_slow l={l_cmp_delay}
Xtap3 tap2 window tap3 VDD VSS phases_slow_nand l={l_cmp_width}      ; CMP width
Xtap4 tap3 tap4 VDD VSS phases_slow l={l_pr_delay}                   ; PR after CMP
Xtap5 tap4 window tap5 VDD VSS phases_slow_nand l={l_pr_width}       ; PR width
Xtap6 tap5 tap6 VDD VSS phases_slow l={l_pi_delay}                   ; PI after PR
Xtap7 tap6 tap7 VDD VSS phases_slow l={l_pi_delay}

* Each pulse also needs the window, so none can glitch while the chain returns.
Xcompare_gate tap2 tap3 window compare_n VDD VSS phases_nand3
Xcompare1 compare_n compare VDD VSS phases_inv
Xcompare2 compare compare_b VDD VSS phases_inv wn=1.5u wp=3u
Xcompare3 compare_b CMP VDD VSS phases_inv wn=3u wp=6u               ; two comparator clocks
Xcompare4 CMP CMPB VDD VSS phases_inv wn=3u wp=6u                    ; two comparator clocks

Xreset_gate tap4 tap5 window reset_n VDD VSS phases_nand3
Xreset1 reset_n reset VDD VSS phases_inv wn=1u wp=2u
Xreset2 reset PRB VDD VSS phases_inv wn=3u wp=6u                     ; two 4u PMOS gates and PR
Xreset3 PRB PR VDD VSS phases_inv wn=5u wp=10u                       ; two 24u NMOS gates
Xreset_done_gate tap4 tap7 window reset_done VDD VSS phases_nand3

.ends phases
