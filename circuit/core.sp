.include correlator.sp
.include comparator.sp

.subckt core VDD VSS INP INN IB VTHP VTHN PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB DA DB

XCORR VDD VSS INP INN IB PS PSB PC PCB PIP PIPB PIN PINB PR PRB OUTP OUTN correlator

* DECISIONS
* B takes the loads crossed, so DB is high when OUTP - OUTN < -V_th.
XCMPA VDD VSS OUTP OUTN VTHP VTHN CMP CMPB DA comparator
XCMPB VDD VSS OUTN OUTP VTHP VTHN CMP CMPB DB comparator

* REFERENCE DECOUPLING
* 1 pF on each reference holds it through the comparators' kickback.
XDTHP VTHP VSS cap_cmim w=25.8u l=25.8u
XDTHN VTHN VSS cap_cmim w=25.8u l=25.8u
.ends core
