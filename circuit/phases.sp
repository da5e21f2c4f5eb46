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

.subckt phases_nor2 a b out VDD VSS wp=2u
XMNA out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA mid a VDD VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
XMPB out b mid VDD sg13_lv_pmos w={wp} l=0.13u ng=1      ; series pair
.ends phases_nor2

.subckt phases_nor3 a b c out VDD VSS
XMNA out a VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNB out b VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMNC out c VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMPA mid1 a VDD VDD sg13_lv_pmos w=3u l=0.13u ng=1       ; three in series
XMPB mid2 b mid1 VDD sg13_lv_pmos w=3u l=0.13u ng=1      ; three in series
XMPC out c mid2 VDD sg13_lv_pmos w=3u l=0.13u ng=1       ; three in series
.ends phases_nor3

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
XMIN dn d VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1      ; light load on the input
XMIP dn d VDD VDD sg13_lv_pmos w=0.6u l=0.13u ng=1      ; light load on the input
XMTN dn g store VSS sg13_lv_nmos w=0.5u l=0.13u ng=1    ; input gate
XMTP dn gb store VDD sg13_lv_pmos w=0.5u l=0.13u ng=1   ; input gate
XMQN q store VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMQP q store VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMBN qb q VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMBP qb q VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMHN qb gb store VSS sg13_lv_nmos w=0.3u l=0.13u ng=1   ; hold gate, off while transparent
XMHP qb g store VDD sg13_lv_pmos w=0.3u l=0.13u ng=1    ; hold gate, off while transparent
.ends phases_latch

* Two long-channel inverters. One cell sets each dead time, which is
* shortest with the ff models at -40 C rather than at ff_hot.
.subckt phases_delay in out VDD VSS l=0.7u
XMN1 mid in VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1      ; long channel for delay
XMP1 mid in VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1      ; long channel for delay
XMN2 out mid VSS VSS sg13_lv_nmos w=0.3u l={l} ng=1     ; long channel for delay
XMP2 out mid VDD VDD sg13_lv_pmos w=0.6u l={l} ng=1     ; long channel for delay
.ends phases_delay


.subckt phases VDD VSS CLK CODE FRAME PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB

* CLOCK BUFFER
Xclock1 CLK clock_n VDD VSS phases_inv wn=0.8u wp=1.6u             ; fans out to three gates
Xclock2 clock_n clock_p VDD VSS phases_inv

* SAMPLE
* PS waits for PCB, delayed, so it starts only once PC and PI are off.
Xsample_gate clock_p cancel_off sample_n VDD VSS phases_nand2
Xsample1 sample_n PS VDD VSS phases_inv wn=1.5u wp=3u               ; two 2u NMOS gates
Xsample2 PS PSB VDD VSS phases_inv wn=1.5u wp=3u                    ; two 4u PMOS gates
Xsample_delay PSB sample_off VDD VSS phases_delay

* CANCEL
* PC rises once PSB has risen and holds until the integrate phase has fallen,
* whatever the clock does.
Xcancel_gate clock_n sample_off integrate_late cancel_n VDD VSS phases_aoi21
Xcancel1 cancel_n PC VDD VSS phases_inv wn=1u wp=2u                 ; a 1u gate, a delay cell and a latch
Xcancel2 PC PCB VDD VSS phases_inv                                  ; one 1u gate
Xcancel_on_delay PC cancel_on VDD VSS phases_delay
Xcancel_off_delay PCB cancel_off VDD VSS phases_delay

* INTEGRATE AND STEERING
* The code latch is transparent only during PS, so a CODE change on the rising
* clock edge cannot reach PIP or PIN while PI is still high.
Xintegrate_gate clock_n cancel_on integrate_n VDD VSS phases_nand2
Xintegrate1 integrate_n integrate VDD VSS phases_inv
Xintegrate_delay integrate integrate_late VDD VSS phases_delay l=0.13u   ; PC outlasts PIPB, PINB
Xcode_latch CODE PS PSB code_q code_qb VDD VSS phases_latch
Xsteer_plus integrate_n code_qb PIP VDD VSS phases_nor2              ; one 1u gate and PIPB
Xsteer_plus_b PIP PIPB VDD VSS phases_inv                           ; one 1u gate
Xsteer_minus integrate_n code_q PIN VDD VSS phases_nor2             ; one 1u gate and PINB
Xsteer_minus_b PIN PINB VDD VSS phases_inv                          ; one 1u gate

* FRAME PULSES
* FRAME is latched while PC is high, so it holds still through every PS even
* though the sequencer moves it right after the falling clock edge.
Xframe_latch FRAME PC PCB frame_q frame_qb VDD VSS phases_latch
Xstart_gate frame_q PS start_n VDD VSS phases_nand2
Xwidth1 start_n width1 VDD VSS phases_delay l=0.9u                   ; CMP width
Xwidth2 width1 start_late_n VDD VSS phases_delay l=0.9u              ; CMP width
Xwidth3 start_late_n start_late VDD VSS phases_inv

Xcompare_gate start_n start_late compare_x VDD VSS phases_nor2
Xcompare1 compare_x compare_n VDD VSS phases_inv wn=1u wp=2u
Xcompare2 compare_n CMP VDD VSS phases_inv wn=3u wp=6u               ; two comparator clocks
Xcompare3 CMP CMPB VDD VSS phases_inv wn=3u wp=6u                    ; two comparator clocks
Xcompare4 CMPB compare_on VDD VSS phases_inv
Xcompare_delay compare_on compare_late VDD VSS phases_delay l=0.5u   ; leaves PR time at 128 Mchip/s

Xreset_gate start_n start_late_n compare_late reset_x VDD VSS phases_nor3
Xreset1 reset_x reset_n VDD VSS phases_inv wn=1u wp=2u
Xreset2 reset_n PR VDD VSS phases_inv wn=5u wp=10u                   ; two 24u NMOS gates
Xreset3 PR PRB VDD VSS phases_inv wn=1u wp=2u                        ; two 4u PMOS gates

.ends phases
