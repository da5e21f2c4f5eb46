# Norcel

Norcel is a one-channel analog despreading correlator on IHP SG13G2. A
64 Mchip/s differential chip stream is correlated against a 127-chip
m-sequence in the charge domain, and two clocked comparators (a four-input
first stage and a StrongARM second stage) decide once per code period whether the stream is in phase with the local code (DA), in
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

The core (correlator and both comparators) is drawn by layout/core.py and
extracted. Every transistor row runs the extracted core, with the bias and the
phase generator on the schematic (signoff's table still names such a mixed run
"schematic"), and core_decision runs it alone in signoff/core.toml, which also
holds the core's DRC, LVS and the layout fault. The model takes its
parameters from block simulations of the same netlist at the corner and
mismatch sample of each run (doc/model.rst). doc/datasheet.rst has every row
with its source, the offsets, the margins and the tester procedure, and
doc/verification.rst the CI run that the figures come from.

RESULTS_TABLE

## Use

```
make sim            # decision bench at typical: in-phase, anti-phase and the three worst offsets
make layout         # the core's GDS, build/layout/core.gds
make logic          # the sequencer's self-checking bench and reset test in Icarus
make flow           # the sequencer through OpenROAD-flow-scripts, timed at 128 MHz
make model-records  # the model at each corner: every offset, every Gold code, linearity (doc/records/)
make offsets        # the decision bench's three worst offsets from the model at tt
make plots          # the datasheet's plots
make test           # pytest, then signoff run on signoff/core.toml and signoff/norcel.toml, then the open items
```

`make test` is the test command, and `.ci/run` installs what it needs and
calls it. It ends by printing the CPU minutes of each bench and of the whole
run. `make records` reruns the block benches and the review runs that
doc/ quotes, `make records-128` the whole circuit at 128 Mchip/s at ss_cold
and ff_hot, `make crossings` the block benches at the process, supply and
temperature crossings (doc/crossings.rst), and `make margins` the mismatch
runs behind doc/margins.rst.

The project needs these tools, all on the machine image: ngspice 45 with
d_cosim for Icarus, Icarus Verilog, the IHP SG13G2 kit under `$PDK_ROOT`,
KLayout and its Python (`$PYTHON_EXE`) for the layout script, Magic and netgen,
OpenROAD, Yosys and OpenROAD-flow-scripts (`$FLOW_HOME`) for the sequencer's
flow, and `signoff`, the sign-off command. `signoff run` judges every row of
signoff/norcel.limits.toml and signoff/core.limits.toml, the locked copies of
the specification's limits, together with the drawn core's DRC, LVS and
extraction, and its last line is the verdict. Only SIGNOFF PASS is signed off. SIGNOFF OPEN
means that every failure stands in signoff/pending, which CI prints. Python
packages (numpy, scipy, pytest, matplotlib) come from PyPI.

## Layout of the repository

| Folder | Contents |
|---|---|
| circuit/ | One block a file: bias, phases, correlator, comparator, core, norcel |
| layout/ | The core's layout script, its plot and extraction readers |
| rtl/ | The sequencer |
| bench/ | ngspice testbenches, each with its measurement script, the pattern source and its offset table |
| model/ | The model, its block decks and the command benches model and agreement |
| flow/ | The sequencer's OpenROAD-flow-scripts configuration, constraints and script |
| signoff/ | norcel.toml, core.toml, the locked limits and the open items |
| tests/ | pytest, with cases/, fixtures/ and faults/ |
| doc/ | Datasheet, design review, block notes, design notes, records and plots |
