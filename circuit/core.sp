.include correlator.sp
.include comparator.sp

.subckt core VDD VSS INP INN IB VTHP VTHN PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB DA DB

XCORR VDD VSS INP INN IB PS PSB PC PCB PIP PIPB PIN PINB PR PRB OUTP OUTN correlator

* DECISIONS
* B takes the loads crossed, so DB is high when OUTP - OUTN < -V_th.
XCMPA VDD VSS OUTP OUTN VTHP VTHN CMP CMPB DA comparator
XCMPB VDD VSS OUTN OUTP VTHP VTHN CMP CMPB DB comparator

* REFERENCE DECOUPLING
* Two 1 pF units on each reference. Both comparators kick the same reference
* nodes, and with one unit each the trip points at the core sat 0.8 to 1.3 mV
* below those of a lone comparator on 1 pF.
XDTHP1 VTHP VSS cap_cmim w=25.8u l=25.8u
XDTHP2 VTHP VSS cap_cmim w=25.8u l=25.8u
XDTHN1 VTHN VSS cap_cmim w=25.8u l=25.8u
XDTHN2 VTHN VSS cap_cmim w=25.8u l=25.8u
.ends core
