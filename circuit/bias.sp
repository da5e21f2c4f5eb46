.subckt bias VDD VSS IB

* PMOS MIRROR
* Self-cascode pairs. The lower short device holds the upper one's drain, so
* XM3 and XM4 copy 1:1 although their drains sit 0.2 to 0.5 V apart.
XM3A P3 VGP VDD VDD sg13_lv_pmos w=8u l=2u ng=2          ; 5 uA near 0.5 V Vsg
XM3B VGP VGP P3 VDD sg13_lv_pmos w=16u l=0.5u ng=4       ; 8x the W/L of XM3A
XM4A P4 VGP VDD VDD sg13_lv_pmos w=8u l=2u ng=2          ; matches XM3A
XM4B VCN VGP P4 VDD sg13_lv_pmos w=16u l=0.5u ng=4       ; matches XM3B

* REFERENCE BRANCH
XM1B VCN VCN VGN VSS sg13_lv_nmos w=10u l=0.5u ng=2      ; sets VCN one Vgs above VGN
XM1 VGN VGN VSS VSS sg13_lv_nmos w=80u l=1u ng=16       ; weak inversion at 5 uA, 80 um2 against XM2's offset

* K = 4 BRANCH
* The halo-doped lv_nmos gains 25 to 40 % of drain current from 0.2 to 0.6 V
* at L = 1 to 2 um, so every drain that must match XM1 is cascoded from VCN.
XM2C VGP VCN D2 VSS sg13_lv_nmos w=40u l=0.5u ng=8       ; 4x XM1B
XM2 D2 VGN NR VSS sg13_lv_nmos w=320u l=1u ng=64       ; K = 4

* LOOP RESISTOR
* Four units of about 300 squares, 8.4 kOhm in all. With the bulk at VSS the
* drop is U_T ln 4 plus about 13 %, near 40 mV at 27 C. The length centres
* IB between the ss_cold and ff_hot extremes of the mismatch runs.
XR1 NR N1 VSS rsil w=1u l=100.8u b=2                     ; unit
XR2 N1 N2 VSS rsil w=1u l=100.8u b=2                     ; unit
XR3 N2 N3 VSS rsil w=1u l=100.8u b=2                     ; unit
XR4 N3 VSS VSS rsil w=1u l=100.8u b=2                    ; unit

* OUTPUT
* Twice XM2 over half its resistor, so IB = 2 V(NR) / R without relying on
* the diode XM1, whose drain is only VGN above VSS.
XM5C IB VCN D5 VSS sg13_lv_nmos w=80u l=0.5u ng=16       ; 2x XM2C, holds D5 at D2
XM5 D5 VGN N5 VSS sg13_lv_nmos w=640u l=1u ng=128     ; 2x XM2
XR5 N5 N6 VSS rsil w=1u l=100.8u b=2                     ; unit
XR6 N6 VSS VSS rsil w=1u l=100.8u b=2                    ; unit

* START-UP
* XMS1 pulls SU up while VCN is low. Once the loop runs, XMS2 holds SU near
* VSS, so XMS3 sees a gate-source voltage of about -VCN.
XMS1A SU VCN S1 VDD sg13_lv_pmos w=0.15u l=4u            ; weak pull-up, starts IB in about 0.2 us
XMS1B S1 VCN VDD VDD sg13_lv_pmos w=0.15u l=4u           ; weak pull-up
XMS2 SU VGN VSS VSS sg13_lv_nmos w=10u l=0.5u ng=2       ; quarter of XM1
XMS3 VGP SU VCN VSS sg13_lv_nmos w=1u l=0.5u             ; injector

.ends bias
