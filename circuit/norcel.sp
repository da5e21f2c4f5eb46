.include bias.sp
.include phases.sp
.include core.sp

.subckt norcel VDD VSS INP INN VTHP VTHN CLK CODE FRAME DA DB
XBIAS VDD VSS IB bias
XPHASES VDD VSS CLK CODE FRAME PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB phases
XCORE VDD VSS INP INN IB VTHP VTHN PS PSB PC PCB PIP PIPB PIN PINB PR PRB CMP CMPB DA DB core
.ends norcel
