.subckt comparator VDD VSS INP INN REFP REFN CMP CMPB Q

* TAILS
* Each pair has its own tail, so a common-mode difference between signal and
* reference cannot steer current from one pair to the other. The tails are
* kept weak so the first stage charges its outputs slowly enough to amplify
* before the NMOS latch fires.
XMTS tail_signal CMPB VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1           ; speed against offset
XMTR tail_reference CMPB VDD VDD sg13_lv_pmos w=5u l=0.5u ng=1        ; as signal tail

* INPUT PAIRS
* The gates sit near VSS, so the pairs stay saturated only while their
* drains are below about 0.47 V. The NMOS latch below fires under that level.
XMSP first_n INP tail_signal VDD sg13_lv_pmos w=24u l=0.75u ng=2      ; offset, strong inversion
XMSN first_p INN tail_signal VDD sg13_lv_pmos w=24u l=0.75u ng=2      ; offset, strong inversion
XMRP first_p REFP tail_reference VDD sg13_lv_pmos w=24u l=0.75u ng=2  ; as signal pair
XMRN first_n REFN tail_reference VDD sg13_lv_pmos w=24u l=0.75u ng=2  ; as signal pair

* FIRST-STAGE LATCH
XMNP first_n first_p VSS VSS sg13_lv_nmos w=8u l=0.4u ng=2            ; offset over first-stage gain
XMNN first_p first_n VSS VSS sg13_lv_nmos w=8u l=0.4u ng=2            ; offset over first-stage gain
XMDP first_p CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            ; reset
XMDN first_n CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1            ; reset

* SECOND STAGE
* An NMOS StrongARM turns the first stage's 0.1 to 0.7 V split into full-swing
* active-low set and reset. It resets every evaluation, so the first stage
* sees the same load whatever Q holds.
XM2T second_tail CMP VSS VSS sg13_lv_nmos w=6u l=0.13u ng=1           ; speed
XM2P second_p first_p second_tail VSS sg13_lv_nmos w=6u l=0.13u ng=1  ; offset and speed
XM2N second_n first_n second_tail VSS sg13_lv_nmos w=6u l=0.13u ng=1  ; offset and speed
XM3P set_n reset_n second_p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; latch, minimum
XM3N reset_n set_n second_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1      ; latch, minimum
XM4P set_n reset_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1           ; latch, minimum
XM4N reset_n set_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1           ; latch, minimum
XM5P second_p CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1            ; precharge
XM5N second_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1            ; precharge
XM6P set_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1               ; precharge
XM6N reset_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1             ; precharge

* SR LATCH
* Inverters keep the latch's state-dependent gate load off set_n and reset_n.
* Loaded directly, the second stage favoured the held state by about 3 mV at
* ff_hot.
XMSI set set_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1                 ; isolation
XMSJ set set_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1                 ; isolation
XMRI reset reset_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1             ; isolation
XMRJ reset reset_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1             ; isolation

* The two NOR gates are skewed on purpose so that the latch powers up with Q
* low. With set and reset low, hold_n's gate pulls up hard and down weakly
* and hold's the other way round. At ss_cold the supply passes the
* thresholds with both nodes near half supply, and a symmetric latch came up
* with Q high, helped by the output driver's gate load on hold_n.
XMQ1 hold_top reset VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1          ; weak, power-up skew
XMQ2 hold hold_n hold_top VDD sg13_lv_pmos w=0.5u l=0.13u ng=1        ; weak, power-up skew
XMQ3 hold reset VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1                ; reset
XMQ4 hold hold_n VSS VSS sg13_lv_nmos w=3u l=0.13u ng=1               ; strong, power-up skew
XMQ5 hold_n_top set VDD VDD sg13_lv_pmos w=6u l=0.13u ng=1            ; strong, power-up skew
XMQ6 hold_n hold hold_n_top VDD sg13_lv_pmos w=6u l=0.13u ng=1        ; strong, power-up skew
XMQ7 hold_n set VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1                ; set
XMQ8 hold_n hold VSS VSS sg13_lv_nmos w=0.3u l=0.13u ng=1             ; weak, power-up skew

* OUTPUT GATE
* Q is NOR(hold_n, reset) rather than NOT hold_n. When set and reset are both
* high (an evaluation during the supply ramp, with CMP following the supply),
* hold and hold_n are both low, and reset alone then holds Q low. The reset
* PMOS sits at VDD so that the stack's middle node is already high when
* hold_n falls.
XMOP Q hold_n output_top VDD sg13_lv_pmos w=6u l=0.13u ng=1           ; 20 fF plus a gate, two in series
XMOR output_top reset VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1          ; lighter load on reset
XMON Q hold_n VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1                  ; output
XMOS Q reset VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1                   ; output, fall decision

* The spare gate mirrors the output gate on set and hold and drives nothing.
* Without it, reset carried 8 um more gate than set and first_n passed one
* more gate line than first_p, and the offset moved by about 0.7 mV.
XMYP spare hold spare_top VDD sg13_lv_pmos w=6u l=0.13u ng=1          ; as XMOP
XMYR spare_top set VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1             ; as XMOR
XMYN spare hold VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1                ; as XMON
XMYS spare set VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1                 ; as XMOS

.ends comparator
