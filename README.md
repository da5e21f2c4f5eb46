# Norcel

Norcel is a one-channel analog despreading correlator on IHP SG13G2. A
64 Mchip/s differential chip stream is correlated against a 127-chip
m-sequence in the charge domain, and two StrongARM comparators decide once per
code period whether the stream is in phase with the local code (DA), in
anti-phase (DB) or neither. It runs untrimmed from one rail of 1.08 to 1.32 V
over -40 to 85 C.

A pair of PMOS source followers drives a 50 fF sampling capacitor C_C. In
each chip the code bit steers its charge onto one of two 10 pF loads, C_L+ or
C_L-, so the loads hold a leaky window of the last period in which the oldest
chip keeps 0.73 of the weight of the newest. The follower offset reaches both
loads and cancels in their difference. At the start of each period the
comparators judge the difference against +V_th and -V_th (24 mV) and the loads
are cleared.

```
                                                          VTHP VTHN
 VDD                                                        |    |
  |   +------+ IB    +--------------------------------------+----+----+
  +---| bias |------>| core                                           |
      +------+       |  +------------------+  OUTP  +--------------+  |
 INP --(1k, bench)-->|  | correlator       |------->| comparator A |--+--> DA
 INN --(1k, bench)-->|  | SF+ SF- C_C TGs  |  OUTN  | comparator B |--+--> DB
                     |  | C_L+ C_L-        |------->|              |  |
                     |  +--------^---------+        +------^-------+  |
                     +-----------|-------------------------|----------+
                                 | PS PC PIP PIN PR (+ bar) | CMP
                     +-----------+-------------------------+---+
 CLK --------------->| phases: non-overlap, steering, drivers   |
                     +-----------^---------------^-------------+
                                 | CODE          | FRAME
                     +-----------+---------------+---+
 CLK, RST_N -------->| sequencer (SystemVerilog)     |
                     +-------------------------------+
```

## Results

RESULTS_TABLE

## Use

```
make sim     # decision bench at typical: in-phase, anti-phase and the three worst offsets
make test    # pytest, then signoff run on signoff/norcel.toml, then the open items
```

`make test` is the test command, and `.ci/run` installs what it needs and
calls it. `make records` reruns the block benches and the review runs that
doc/ quotes.

The project needs these tools, all on the machine image: ngspice 45 with
d_cosim for Icarus, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`, and
`signoff`, the sign-off command. `signoff run` judges every row of
signoff/norcel.limits.toml, the locked copy of the specification's limits, and
its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands in signoff/pending, which CI prints. Python
packages (numpy, scipy, pytest, matplotlib) come from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One block a file: bias, phases, correlator, comparator, core, norcel |
| rtl/ | The sequencer |
| bench/ | ngspice testbenches, the pattern source and its offset table |
| model/ | The window model and the measurements that the benches run |
| signoff/ | norcel.toml, the locked limits and the open items |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | Design review, block notes, design notes and records |
