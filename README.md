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
chip keeps 0.73 of the weight of the newest at tt. Leakage through the reset
switches shortens the window at ff_hot. The follower offset reaches both
loads and cancels in their difference. At the start of each period the
comparators judge the difference against +V_th and -V_th (24 mV) and the loads
are cleared.

The frame chip (chip 0 of each period) is timed from the clock edges. The
comparators evaluate through the CLK-high half of chip 0 (CMP), a chain of
short-channel gates then times the reset of both loads (PR) in the CLK-low
half, and the share of chip 0 follows it. The frame always ends at the next
rising edge. CLK may have a duty cycle of 45 to 55 %. DA and DB are low from
power-up until the first compare (doc/phases.rst, doc/comparator.rst).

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

| Row | Limit | Figure | Source | Run |
|---|---|---|---|---|
| tt_decision | no wrong decision at typical | DA at +62.14 mV in phase, DB at -61.54 mV in anti-phase, neither at -1.88, -1.63 and -1.54 mV for code offsets 1, 56 and 126 | extracted | decision bench, tt, stimulus 1 to 5 |
| corner_decision | no wrong decision at any corner, with mismatch | none wrong in 27 runs; in phase 51.27 to 62.46 mV, anti-phase -49.90 to -61.97 mV, offset 1 at -1.87 to -2.95 mV | extracted | decision bench, 3 corners, stimulus 1 to 3, 3 samples each |
| core_decision | no wrong decision, core alone | none wrong; in phase 62.36 mV (ss_cold) and 51.44 mV (ff_hot) | extracted | signoff/core.toml, ss_cold and ff_hot, stimulus 1 and 3 |
| linearity | at most 5 % | 0.91 % tt, 1.13 % ss_cold, 1.68 % ff_hot | extracted | linearity bench, each corner |
| power | at most 0.8 mW | 0.165 mW, and 0.238 mW with the routed sequencer at 64 MHz | extracted and flow | decision bench, tt, stimulus 1; flow bench |
| startup | at most 10 % | 6.1e-8 % or less | extracted | startup bench, 3 corners, -40 and 85 C |
| model_offsets | no offset fails | 0 in 15 runs | model | model bench, 3 corners, 5 samples each |
| model_interferer | at most 35 % | 21.9 % | model | model bench |
| model_interferer_decision | no case fails | 0 in 15 runs | model | model bench |
| model_agreement | at most 10 % | 0.78 % (63.05 mV model, 62.56 mV transistors) | model and extracted | agreement bench, tt |
| logic_bench | no failure | 0 | RTL | logic bench |
| logic_reset | no unknown output | 0 | RTL | logic bench |
| flow_setup_slack | at least 0 ns | 0.931 ns | routed | flow bench, slow and fast, 5 % derate |
| flow_hold_slack | at least 0 ns | 0.151 ns | routed | flow bench |
| flow_violations | none | 0 | routed | flow bench |
| decision_128 (stretch) | no wrong decision | none wrong at tt, in phase +62.16 mV | extracted | decision bench, 128 Mchip/s, tt |

The drawn core passes DRC with no error and matches in LVS, and covers
64,131 um2 with 142 extracted MOS devices (doc/layout.rst). All four planted
faults are caught (the start-up injector cut off, a load column on OUTN in
the layout, PIN fed by clock_n and the sample strobe, a wrong LFSR tap). The
CI run of commit 8c9fd3c (`.ci/run` on a clean clone) ended SIGNOFF PASS for
both configurations, with pytest 223 passed. It printed 224.8 CPU minutes
for the whole run and took 35 minutes on 8 cores (237.2 CPU minutes in a
second run of commit febf9ef, same circuits), against 343.2 CPU minutes for
commit 6a0f230 on the same machine. That is still above the 150-minute
cap, and one decision run takes about 3.8 CPU minutes against its
1.2-minute budget. The cost budgets, the comparator's delay budget, the
frame chip at 128 Mchip/s at the slow corners and the PC edge at ss,
1.08 V, 85 C stay open in signoff/pending, each with its attempts in doc/.

## Use

```
make sim            # decision bench at typical: in-phase, anti-phase and the three worst offsets
make layout         # the core's GDS, build/layout/core.gds
make logic          # the sequencer's self-checking bench and reset test in Icarus
make flow           # the sequencer through OpenROAD-flow-scripts, timed at 128 MHz
make model-records  # the model at each corner: every offset, every Gold code, linearity (doc/records/)
make offsets        # the decision bench's three worst offsets from the model at tt
make plots          # the datasheet's plots
make model-check    # the model against the circuit at zero input and the three worst offsets (doc/model.rst)
make comparator-records  # comparator A cut from the extracted core at every corner and crossing (doc/records/)
make test           # pytest, then signoff run on signoff/core.toml and signoff/norcel.toml, then the open items
```

`make test` is the test command, and `.ci/run` installs what it needs and
calls it. It ends by printing the CPU minutes of each bench and of the whole
run. `make records` reruns the block benches and the review runs that
doc/ quotes, `make records-128` the whole circuit at 128 Mchip/s at ss_cold,
ff_hot and the slow hot corners at low supply (bench/hot_low.toml),
`make crossings` the block benches at the process, supply and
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
