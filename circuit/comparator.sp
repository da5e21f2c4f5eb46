.subckt comparator VDD VSS INP INN REFP REFN CMP CMPB Q

* TAILS
* Each pair has its own tail, so a common-mode difference between signal and
* reference cannot steer current from one pair to the other. The tails are
* kept weak so the first stage charges its outputs slowly enough to amplify
* before the NMOS latch fires.
XMTS tail_signal CMPB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1     ; speed against offset
XMTR tail_reference CMPB VDD VDD sg13_lv_pmos w=4u l=0.5u ng=1  ; same as signal tail

* INPUT PAIRS
* The gates sit near VSS, so the pairs stay saturated only while their
* drains are below about 0.47 V. The NMOS latch below fires under that level.
XMSP first_n INP tail_signal VDD sg13_lv_pmos w=24u l=0.75u ng=6      ; offset, strong inversion
XMSN first_p INN tail_signal VDD sg13_lv_pmos w=24u l=0.75u ng=6      ; offset, strong inversion
XMRP first_p REFP tail_reference VDD sg13_lv_pmos w=24u l=0.75u ng=6  ; same as signal pair
XMRN first_n REFN tail_reference VDD sg13_lv_pmos w=24u l=0.75u ng=6  ; same as signal pair

* FIRST-STAGE LATCH
XMNP first_n first_p VSS VSS sg13_lv_nmos w=6u l=0.35u ng=2     ; offset over first-stage gain
XMNN first_p first_n VSS VSS sg13_lv_nmos w=6u l=0.35u ng=2     ; offset over first-stage gain
XMDP first_p CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XMDN first_n CMPB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ng=1

* SECOND STAGE
* An NMOS StrongARM turns the first stage's 0.1 to 0.7 V split into full-swing
* active-low set and reset. It resets every evaluation, so the first stage
* sees the same load whatever Q holds.
XM2T second_tail CMP VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2P second_p first_p second_tail VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM2N second_n first_n second_tail VSS sg13_lv_nmos w=2u l=0.13u ng=1
XM3P set_n reset_n second_p VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM3N reset_n set_n second_n VSS sg13_lv_nmos w=0.5u l=0.13u ng=1
XM4P set_n reset_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM4N reset_n set_n VDD VDD sg13_lv_pmos w=0.5u l=0.13u ng=1
XM5P second_p CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM5N second_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM6P set_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1
XM6N reset_n CMP VDD VDD sg13_lv_pmos w=0.3u l=0.13u ng=1

* SR LATCH
XMQ1 hold set_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ2 hold hold_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ3 hold set_n hold_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQ4 hold_mid hold_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQ5 hold_n reset_n VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ6 hold_n hold VDD VDD sg13_lv_pmos w=1u l=0.13u ng=1
XMQ7 hold_n reset_n hold_n_mid VSS sg13_lv_nmos w=1u l=0.13u ng=1
XMQ8 hold_n_mid hold VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

* OUTPUT DRIVER
XMOP Q hold_n VDD VDD sg13_lv_pmos w=2u l=0.13u ng=1            ; 20 fF plus a gate
XMON Q hold_n VSS VSS sg13_lv_nmos w=1u l=0.13u ng=1

.ends comparator
