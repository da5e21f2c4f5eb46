.subckt correlator VDD VSS INP INN IB PS PSB PC PCB PIP PIPB PIN PINB PR PRB OUTP OUTN

* BIAS MIRROR
XMD1 IB IB VDD VDD sg13_lv_pmos w=10u l=1u       $ diode unit, 5 uA each
XMD2 IB IB VDD VDD sg13_lv_pmos w=10u l=1u

* FOLLOWER CURRENT SOURCES
* Ten diode units per follower, 50 uA; L = 1u keeps the output resistance well
* above the follower's 1/gm.
* The fingers stay at the diodes' 10 um. The kit's PMOS model loses current
* density past about 13 um a finger, and one 50 um finger carried a sixth of
* the current of five 10 um ones at tt.
XMCP SFP IB VDD VDD sg13_lv_pmos w=100u l=1u ng=10
XMCN SFN IB VDD VDD sg13_lv_pmos w=100u l=1u ng=10

* SOURCE FOLLOWERS
* Each sits in its own n-well tied to its source, so the body effect leaves the
* gain near 0.95.
XMFP VSS INP SFP SFP sg13_lv_pmos w=20u l=0.25u ng=2   $ two fingers, placed ABBA
XMFN VSS INN SFN SFN sg13_lv_pmos w=20u l=0.25u ng=2

* SAMPLE SWITCHES
XSAN SFP PS PA VSS sg13_lv_nmos w=1u l=0.13u
XSAP SFP PSB PA VDD sg13_lv_pmos w=2u l=0.13u
XSBN SFN PS PB VSS sg13_lv_nmos w=1u l=0.13u
XSBP SFN PSB PB VDD sg13_lv_pmos w=2u l=0.13u

* SAMPLING CAPACITOR
* 5.7 um square, 50 fF. Plate B is the bottom plate, so its larger parasitic
* goes to VSS during PC.
XCC PA PB cap_cmim w=5.7u l=5.7u

* CANCEL SWITCH
XCN PB PC VSS VSS sg13_lv_nmos w=1u l=0.13u
XCP PB PCB VSS VDD sg13_lv_pmos w=1u l=0.13u

* STEERING SWITCHES
XIPN PA PIP OUTP VSS sg13_lv_nmos w=0.5u l=0.13u
XIPP PA PIPB OUTP VDD sg13_lv_pmos w=0.5u l=0.13u
XINN PA PIN OUTN VSS sg13_lv_nmos w=0.5u l=0.13u
XINP PA PINB OUTN VDD sg13_lv_pmos w=0.5u l=0.13u

* LOAD CAPACITORS
* Sixteen 20.3 um units each, 10 pF, so C_L = 200 C_C.
XCLP1 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP2 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP3 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP4 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP5 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP6 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP7 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP8 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP9 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP10 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP11 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP12 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP13 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP14 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP15 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLP16 OUTP VSS cap_cmim w=20.3u l=20.3u
XCLN1 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN2 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN3 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN4 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN5 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN6 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN7 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN8 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN9 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN10 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN11 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN12 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN13 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN14 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN15 OUTN VSS cap_cmim w=20.3u l=20.3u
XCLN16 OUTN VSS cap_cmim w=20.3u l=20.3u

* RESET SWITCHES
* Only the NMOS half conducts near VSS. About 14 ohm at ss, 1.08 V, 85 C, so
* a PR of 1 ns (7 R_on C_L) leaves r below 1e-3 at 128 Mchip/s.
* The NMOS fingers are as long as their poly allows. A 24 um finger, contacted
* at one end, is 185 squares of 7 ohm (1.3 kOhm) over 46 fF of gate at ss,
* 85 C, so its far end lags by about RC/2 = 30 ps behind a PR edge of 150 to
* 180 ps. Two 36 um fingers would lag by 66 ps. Extraction keeps no poly
* resistance, so the benches do not see this lag.
XRPN OUTP PR VSS VSS sg13_lv_nmos w=72u l=0.13u ng=3     ; 24 um fingers, gate RC 30 ps
XRPP OUTP PRB VSS VDD sg13_lv_pmos w=4u l=0.13u ng=1
XRNN OUTN PR VSS VSS sg13_lv_nmos w=72u l=0.13u ng=3     ; as XRPN
XRNP OUTN PRB VSS VDD sg13_lv_pmos w=4u l=0.13u ng=1

.ends correlator
