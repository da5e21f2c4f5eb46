Norcel datasheet
================

Norcel is a one-channel analog despreading correlator on IHP SG13G2. It
correlates a 64 Mchip/s differential chip stream against a 127-chip
m-sequence in the charge domain and decides once per code period whether the
stream is in phase with the local code (DA), in anti-phase (DB) or neither.
It runs untrimmed from one rail of 1.08 to 1.32 V over -40 to 85 C and
replaces a fast ADC and a digital matched filter in a body-area radio
receiver.

A pair of PMOS source followers drives a 50 fF sampling capacitor C_C. In
each chip the code bit steers its charge onto one of two 10 pF loads, so the
loads hold a leaky window of the last period. At the start of each period two
clocked comparators judge the load difference against +V_th and -V_th
(24 mV), set DA and DB until the next period, and the loads are cleared. A
7-stage LFSR sequencer and a phase generator run the chips.

Block diagram
-------------

::

                                                          VTHP VTHN
   VDD                                                      |    |
    |   +------+ IB    +------------------------------------+----+----+
    +---| bias |------>| core (drawn)                                 |
        +------+       |  +------------------+  OUTP  +------------+  |
   INP --(1 kOhm)----->|  | correlator       |------->| comparator |--+--> DA
   INN --(1 kOhm)----->|  | SF+ SF- C_C      |  OUTN  | A and B    |--+--> DB
                       |  | C_L+ C_L-        |------->|            |  |
                       |  +--------^---------+        +-----^------+  |
                       +-----------|----------------------|-----------+
                                   | PS PC PIP PIN PR     | CMP
                       +-----------+----------------------+----+
   CLK --------------->| phases                                |
                       +-----------^---------------^-----------+
                                   | CODE          | FRAME
                       +-----------+---------------+---+
   CLK, RST_N -------->| sequencer                     |
                       +-------------------------------+

Ports
-----

=========== ========= =================================== ==========================================
Port        Direction Level                               Function
=========== ========= =================================== ==========================================
VDD, VSS    supply    1.08 to 1.32 V                      One rail
INP, INN    input     0.2 V common mode, each ±A/2,       Chip stream, each through 1 kOhm
                      A up to 150 mV
VTHP, VTHN  input     43 and 19 mV                        Threshold reference, each through 1 kOhm,
                                                          2 pF on chip
CLK         input     CMOS, 64 MHz, duty cycle 45 to 55 % Chip clock, one chip a period
RST_N       input     CMOS                                Asynchronous reset of the sequencer
DA, DB      output    CMOS, 20 fF                         In-phase and anti-phase decisions, held
                                                          from chip 0 to chip 0 of the next period,
                                                          low from power-up until the first compare
=========== ========= =================================== ==========================================

CODE and FRAME run from the sequencer to the phase generator inside the IP.
The code is the 7-bit Fibonacci LFSR for x^7 + x^6 + 1, seeded with 7'h7F
while RST_N is low. Its code bit is state[6], it advances on every rising
CLK edge, and chip 0 is the chip in which the state equals the seed. The
first rising edge after RST_N rises starts chip 0.

Operating conditions
--------------------

====================== ============================================
Quantity               Range
====================== ============================================
Supply                 1.08 to 1.32 V
Temperature            -40 to 85 C
Chip rate              64 Mchip/s (128 Mchip/s is a stretch goal)
Input common mode      0.2 V
Differential input     up to ±150 mV (INP - INN)
Source impedance       1 kOhm a side
V_th (VTHP - VTHN)     24 mV about 31 mV, the same at every corner
====================== ============================================

Performance
-----------

Every row of signoff/norcel.limits.toml and signoff/core.limits.toml, the
specification's locked limits. The transistor rows run the extracted core,
with the bias and the phase generator on the schematic and the sequencer in
Icarus under d_cosim. The figures come from the CI run of ``.ci/run`` on a
clean clone, named in doc/verification.rst, which holds the whole table.

=========================== ======================== ============================== ========= ===============================
Row                         Limit                    Figure                         Source    Run
=========================== ======================== ============================== ========= ===============================
tt_decision                 no wrong decision        none wrong: DA at +62.1 mV,    extracted decision bench, tt, stimulus 1
                                                     DB at -61.5 mV, neither at                to 5
                                                     offsets 1, 56 and 126
corner_decision             no wrong decision        none wrong in 27 runs          extracted decision bench, tt, ss_cold, ff_hot,
                                                                                              stimulus 1 to 3, 3 samples
core_decision (core.toml)   no wrong decision        none wrong                     extracted core.toml decision bench, ss_cold
                                                                                              and ff_hot, stimulus 1 and 3
linearity                   at most 5 %              1.68 % (ff_hot)                extracted linearity bench, each corner
power                       at most 0.8 mW           0.165 mW                       extracted decision bench, tt, in phase
startup                     at most 10 %             6.1e-8 %                       extracted startup bench, -40 and 85 C
model_offsets               0 wrong offsets          0                              model     model bench, 3 corners, 5 samples
model_interferer            at most 35 %             21.9 %                         model     model bench, 3 corners, 5 samples
model_interferer_decision   0 wrong cases            0                              model     model bench, 3 corners, 5 samples
model_agreement             at most 10 %             0.78 %                         model and agreement bench, tt
                                                                                    extracted
logic_bench                 0 failures               0                              RTL       logic bench (Icarus)
logic_reset                 0 unknown outputs        0                              RTL       logic bench (Icarus)
flow_setup_slack            at least 0 ns            0.93 ns                        routed    flow bench, slow and fast, 5 %
                                                                                              derate
flow_hold_slack             at least 0 ns            0.15 ns                        routed    flow bench
flow_violations             0                        0                              routed    flow bench
decision_128 (stretch)      no wrong decision        none wrong at tt               extracted decision bench, 128 Mchip/s, tt
core DRC and LVS            0 errors, match          0 errors, match                layout    core.toml
=========================== ======================== ============================== ========= ===============================

Power is 0.165 mW for the transistors at 1.2 V, 27 C and 64 Mchip/s. The
routed sequencer adds 0.073 mW at 64 MHz (0.140 mW at 128 MHz) at the
typical corner, from the flow's power report with OpenSTA's default
activity, so the IP takes 0.238 mW in all against 0.8 mW.

The frame chip is timed from the clock edges: the comparators evaluate
through the CLK-high half of chip 0, and the loads are reset in its
CLK-low half. DA and DB change while CMP is high, in the CLK-high half of
chip 0, and are low from power-up until the first compare. The stretch row
at 128 Mchip/s is met at tt, but at the slow corners and 1.08 V the share of
chip 0 is lost or shortened there (doc/phases.rst).

Offsets
-------

Nothing is trimmed. The comparator figures are trip points at the core less
V_th, from the model bench's trip search without mismatch on the extracted
core (``make model-records``). The comparator's sigma comes from 30
mismatch samples of comparator A cut from the extracted core
(the comparator bench of bench/comparator.toml on the core drawn in two
finger input pairs, doc/comparator.rst) and the
follower's from 30 samples of the schematic (doc/margins.rst). The model
bounds the comparator's sigma at 3.25 mV from the kit's matching data.

=========================================== ======== ======== ========
Offset (mV)                                 tt       ss_cold  ff_hot
=========================================== ======== ======== ========
Comparator A, systematic at the core        -1.93    -1.81    -2.81
Comparator B, systematic at the core        -1.68    -1.93    -1.06
Comparator, sigma (30 samples, extracted)   1.78     1.59     2.86
Follower pair, mean (30 samples)            0.27     0.24     0.29
Follower pair, sigma (30 samples)           2.19     2.04     2.34
System offset at the output, zero input     +0.46    +0.40    +0.94
(model)
=========================================== ======== ======== ========

The system offset is the load difference after a period with no input. It
is the pedestal difference of the two steering sides, the loads' settling
after PR and, at ff_hot, their leakage through the reset switches. On the
circuit before this round the model agreed with the circuit on it within
0.1 mV (doc/model.rst); that comparison was not repeated on the present
one. The follower offset reaches the output only as a^63 (1 - a) of
itself, 8 uV for a 2.2 mV sigma.

Decision margins
----------------

Each margin is the distance from the model's output to the comparator's trip
point without mismatch, at the loads' common mode, in units of the 3.25 mV
bound (``make model-records``, doc/records/model_summary.csv). The rows ask
for neither at 3 sigma, which every case meets.

================================= ======== ======== ========
Margin (sigma)                    tt       ss_cold  ff_hot
================================= ======== ======== ========
In phase, 100 mV, above A         12.6     12.6     9.4
Worst offset (1), below B         6.3      6.3      5.7
Worst Gold interferer, below B    3.6      3.6      3.1
================================= ======== ======== ========

Curves
------

.. figure:: plot_window.png

   Weight of each chip's share in the output, the ideal window
   (a = 200/201) and the model at tt (a = 0.99458). The oldest chip keeps
   0.71 of the newest in the model.

.. figure:: plot_offsets.png

   Model output against code offset at 100 mV, with the trip points and the
   3-sigma trip points (model at each corner, no mismatch).

.. figure:: plot_interferer.png

   Largest output of each Gold code over its chip offsets and both
   polarities, as a share of the in-phase output (model at tt). The largest
   is 16.7 % (code 3).

.. figure:: plot_linearity.png

   Model output against in-phase amplitude to 150 mV at each corner. The
   model takes the share's bend from shares at plus and minus 100 and
   150 mV and reads 0.04, 0.56 and 0.17 % at tt, ss_cold and ff_hot,
   against the linearity row's 0.91, 1.13 and 1.68 % on the transistors,
   so it understates the bend of the present circuit (doc/model.rst).

.. figure:: plot_startup.png

   IB after a 10 us supply ramp at -40 and 85 C, start-up bench at tt with
   the bias loaded by the extracted core.

.. figure:: layout.png

   The drawn core, 64,131 um2.

Tester procedure
----------------

The outputs are DA and DB alone, so every row that a tester can check is
checked through decisions.

Set-up:

- A pattern source that runs the same 7-bit LFSR as the sequencer, from the
  same CLK, with a selectable start offset k and polarity, and a second
  mode that sends any code of the Gold family (the code XOR a shift of its
  decimation by 5). Its output drives INP and INN as 0.2 V ± A/2 through
  1 kOhm each, with A set by a DAC to 1 mV or better, and its chip edges at
  the rising CLK edges.
- CLK at 64 MHz, CMOS levels, edges of 200 ps or less, duty cycle 45 to
  55 % (steps 2 and 3 are run at both ends of that range). RST_N low for at
  least four CLK periods after the supply is up, then high. The first rising
  edge after release starts chip 0 of both the IP and the pattern source.
- VTHP and VTHN from low-impedance references through 1 kOhm each, 43 and
  19 mV, unless a step below changes them.
- DA and DB are sampled once per period, in the middle of chip 64.

Measurements, at 1.2 V and 27 C first and then at each corner of 1.08 and
1.32 V with -40 and 85 C:

1. Supply current with the in-phase stream at 100 mV. Pass: at most
   0.667 mA at 1.2 V (0.8 mW).
2. In phase, anti-phase and code offsets 1, 56 and 126 at 100 mV, polarity
   +1 and -1, for 100 periods each. Pass: DA in every in-phase period, DB in
   every anti-phase period, neither otherwise, and never both.
3. Every other code offset from 2 to 125 at 100 mV, 10 periods each. Pass:
   neither. This checks the model_offsets row on silicon.
4. Every Gold code at every chip offset at 100 mV, one period each. Pass:
   neither. This checks model_interferer_decision on silicon.
5. Linearity: for V_th of 12, 24, 36 and 48 mV about the same 31 mV, step
   the in-phase amplitude by 0.5 mV and record the amplitude A_on at which
   DA first holds for 10 periods. A_on against V_th traces the output
   against the input. Pass: A_on within 5 % of its best-fit line. The
   comparator offset shifts every point alike, so it does not enter the fit.
6. Start-up: ramp the supply from 0 to 1.2 V in 10 us at -40 and 85 C,
   release RST_N 5 us after the ramp, and run step 2 for one period. Pass:
   DA and DB low from the ramp until the first period is judged, correct
   decisions in the first period, and a supply current within 10 % of its
   settled value at that time.

The model rows, the agreement, the logic and flow rows and the layout checks
are design checks with no tester step beyond those above.
