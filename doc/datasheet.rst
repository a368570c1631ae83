MUDIF datasheet
===============

MUDIF turns the current of a laser's monitor photodiode into a differential voltage for the
power-control loop of a burst-mode PON transmitter. The photodiode current enters a fully
differential third-order 0.5 dB Chebyshev lowpass with a 5.0 MHz cutoff, made of three
current-mode integrators with multiple-input floating gates in a leapfrog, and leaves as
10 kOhm times the photocurrent across a kit-resistor load. The channel is built in SKY130 at
1.5 V. It sleeps between bursts, and its sequencer wakes it in 16 cycles of a 50 MHz clock.

Every figure below comes from one ``signoff run signoff/mudif.toml -j 8`` of the present
sources at the five locked corners, with the integrator core simulated from its extracted
layout (capacitance only) in all three integrators and the bias, drivers and load as
schematics. A figure marked *model* comes from the Python model in ``model/``, whose parameters
the same bench takes from block simulations at that corner. Noise figures are estimates from
``.noise``, because ngspice has no periodic noise analysis.

Pins
----

========== ========= ==============================================================
Pin        Direction Function
========== ========= ==============================================================
vdd, vss   supply    1.425 to 1.575 V
inp        in        photodiode current, 0 to 20 uA flowing into the pin, with 2 pF
inn        in        matched dummy capacitance (2 pF) and dark current
outp, outn out       differential output into 0.5 pF each
clk        in        50 MHz sequencer clock
rst_n      in        sequencer reset, asynchronous assert, synchronous release
enable     in        wakes the channel; synchronised in the sequencer
trim[2:0]  in        bias code; each code moves the cutoff by about 7.9%
ready      out       high once the clamps open; falls with the synchronised enable
========== ========= ==============================================================

Operating conditions
--------------------

============================ ==========================================
Supply                       1.425 to 1.575 V
Temperature                  -20 to 85 C
Photocurrent                 0 to 20 uA into ``inp``
Photodiode capacitance       2 pF on ``inp``, a matched 2 pF on ``inn``
Load                         0.5 pF on each output (the next stage)
Clock                        50 MHz
============================ ==========================================

The five locked corners are tt (1.5 V, 27 C), ss_cold (1.425 V, -20 C), ff_hot (1.575 V,
85 C), ss_hot (1.425 V, 85 C) and ff_cold (1.575 V, -20 C). The ss corners take the resistors
and capacitors high and the ff corners take them low.

Normal operation
----------------

Hold ``rst_n`` low at power-up, then release it with the clock running. Set ``trim[2:0]``
while the channel sleeps and keep the pins still for a clock period around each rise of
``enable``, because the sequencer takes the code on the last edge before it raises
``bias_en`` and holds it while awake. A code set while awake takes effect at the next wake.

After ``enable`` rises, the sequencer synchronises it in two clocks and takes a change only
when two synchronised samples agree, so a pulse that spans one clock edge is ignored. It then
raises ``bias_en``, holds every floating gate at its reset level for 16 cycles, releases the
gates, and opens the node clamps one cycle later. ``ready`` rises with the clamp release.
``ready`` means that the filter is biased and integrating, not that the output has settled.

============================================== ======= ======= ======= ======= =======
Wake (schematic blocks, extracted core)        tt      ss_cold ff_hot  ss_hot  ff_cold
============================================== ======= ======= ======= ======= =======
enable to ``ready`` (us)                       0.41    0.41    0.41    0.41    0.41
enable to output within 1%, 20 uA (us)         0.83    0.85    0.84    0.85    0.83
``ready`` to output within 1% (us)             0.42    0.44    0.44    0.45    0.43
============================================== ======= ======= ======= ======= =======

The limit on the wake is 2.5 us. The picture shows the wake at tt, with the sequencer
co-simulated in Icarus through ngspice's d_cosim:

.. image:: mudif_wake.png

Trim
----

The code is chosen once per process at 27 C and 1.5 V, and then held over supply and
temperature. Each bench that runs trimmed searches for its own code, and the table gives the
code that the search chose and the cutoff at 10 uA with code 4 (untrimmed).

=========================================== ======= ======= ======= ======= =======
Trim (extracted core)                       tt      ss_cold ff_hot  ss_hot  ff_cold
=========================================== ======= ======= ======= ======= =======
untrimmed cutoff at code 4, 10 uA (MHz)     5.15    4.19    6.09    4.04    6.67
chosen code                                 4       6       1       6       1
=========================================== ======= ======= ======= ======= =======

The spread over process and passives at 27 C, and the drift of a fixed code, are recorded in
``doc/trim_table.rst``.

Figures at the corners
----------------------

=============================================== =========== ====== ======= ====== ====== ======= ========
Row                                             Limit       tt     ss_cold ff_hot ss_hot ff_cold Source
=============================================== =========== ====== ======= ====== ====== ======= ========
Wake, enable to 1% of final, 20 uA (us)         at most 2.5 0.83   0.85    0.84   0.85   0.83    channel
Cutoff, worst of 0 and 20 uA (MHz)              4.4 to 5.6  5.19   4.78    4.80   4.51   5.32    channel
Passband ripple, worst of 0 and 20 uA (dB)      at most 1.0 0.64   0.68    0.64   1.02   0.98    channel
Floating-gate droop over 100 us (mV)            at most 5   0.10   0.09    0.22   0.16   0.11    channel
CMRR, 16 mismatch samples, worst (dB)           at least 25 27.5                                 channel
Supply current, dark, code 4 (uA)               at most 530 516    355     793    475    585     channel
Power-down current (uA)                         at most 2   0.001  0.0003  0.26   0.006  0.0006  channel
Input noise, 10 kHz to 5 MHz (nA rms)           at most 25  33.2   32.1    33.7   39.7   28.5    channel
1 MHz over 20 MHz gain (dB)                     at least 30 46.3   47.8    47.6   48.5   47.8    channel
Worst loop phase margin (deg)                   at least 60 72.8   81.7    61.3   78.7   64.9    channel
Bias start-up to 95% (ns)                       at most 250 22.1   33.3    16.3   29.9   16.3    channel
Model cutoff against the transistors (%)        at most 5   1.58   1.85    1.74   0.93   2.84    model
THD, 10 uA peak differential at 1 MHz (dB)      stretch -40 -52.5  -53.6   -48.2  -53.5  -51.0   model
=============================================== =========== ====== ======= ====== ====== ======= ========

*channel* means the whole channel as transistors, with the extracted core and the other blocks
as schematics. The limit on the supply current holds at tt only. The CMRR row is judged at tt
on 16 fixed-seed mismatch samples. The supply bench runs at code 4 at every corner, so the
slow corners, which run at code 6 when trimmed, draw more than this table gives.

The sequencer's own rows are met: its self-checking testbench reports 0 failures (reset test
included), and the stock OpenROAD flow for sky130hd routes it with 0 violations and leaves
0.148 ns of least slack over the slow (ss, -40 C, 1.40 V) and fast (ff, 100 C, 1.65 V)
libraries with a 5% derate.

Transimpedance and response
---------------------------

The DC transimpedance follows the load resistor and the ratio of pair C to the terminating
pairs, so it moves with the resistor's process and temperature.

=================================================== ======= ======= ======= ======= =======
At 10 uA, trimmed code                              tt      ss_cold ff_hot  ss_hot  ff_cold
=================================================== ======= ======= ======= ======= =======
DC transimpedance, transistors (kOhm)               9.55    10.66   8.43    10.14   8.22
DC transimpedance, model (kOhm)                     9.51    10.61   8.40    10.11   8.18
cutoff, transistors (MHz)                           5.15    4.96    4.96    4.59    5.21
cutoff, model (MHz)                                 5.07    4.87    4.88    4.55    5.06
ripple, transistors (dB)                            0.55    0.58    0.55    0.88    0.74
ripple, model (dB)                                  0.66    0.66    0.67    0.98    0.59
input noise, model (nA rms)                         33.3    32.1    33.8    38.8    28.5
floating-gate droop over 100 us, model (mV)         0.10    0.09    0.22    0.16    0.11
=================================================== ======= ======= ======= ======= =======

.. image:: mudif_response.png

Model against the transistors
-----------------------------

The model builds each integrator as a measured port admittance: the own node's conductance and
capacitance, each pair's g_me and drain admittance, and the coupling of the drains back onto
the shared output gate. The model bench measures these on the three integrators and the load,
each held at the channel's own operating point with its gates held at their reset values. The
leapfrog's node equations then combine the blocks by the wiring of ``mudif_filter``, with the
photodiode's 2 pF on node 1. The same bench takes each port's static current from a
quasi-static sweep in transient (a floating gate has no DC path), each port's noise density
from ``.noise``, and each gate's leakage at the operating point.

The model's cutoff lies within 0.9 to 2.8% of the transistors', always below them, and its
DC transimpedance within 0.5%. The model is differential only, so it leaves out the common
mode of the single-ended photocurrent and any conversion of it into the differential signal.
The model's noise agrees with the
noise bench within 1% at tt (33.3 nA at 10 uA against 33.0 and 33.2 nA at 0 and 20 uA).

A scratch transient of the whole channel at tt and code 4, run by hand outside CI and not
kept, gave -48.4 dB of THD for a differential
input of 10 uA peak at 1 MHz about 10 uA, against the model's -52.5 dB, so the model
understates the distortion by about 4 dB. With the photocurrent applied single-ended
(10 uA plus 10 uA peak into ``inp``), the same transient gave -43.7 dB, most of it second
harmonic. The longer records (cutoff over every code, distortion over amplitude and frequency,
the noise spectrum by node) are in ``doc/model_records.rst``.

Noise
-----

.. image:: mudif_noise.png

At tt with code 4 the noise bench gives 33.0 nA rms at 0 uA and 33.2 nA at 20 uA. Its shares
of the output noise power by role, and the reasons the row is missed, are in
``doc/design_notes.rst``.

Area
----

The integrator core is drawn: 208 x 154 um (0.032 mm2), DRC and LVS clean in
``signoff/mudif_intcore.toml``. The rest of the channel is not drawn. Its area is estimated at
about 0.14 mm2: three cores (0.096 mm2), the integrating capacitors of int2 and int3 at 1.3 times
their plate area (0.004 mm2), the load at 1.5 times its devices' area (0.003 mm2), the bias and
drivers at four times theirs (0.014 mm2), the sequencer at its 50 x 50 um die from the stock
flow (0.0025 mm2), and 15% for wiring between blocks.

Rows not met
------------

============================= ================================ ============================================
Row or budget                 Best figure                      Reason
============================= ================================ ============================================
Passband ripple               1.02 dB at ss_hot with 20 uA     the input pair's Q compensation drifts with
                                                               temperature and photocurrent further than
                                                               one coupling ratio can hold
Input noise                   28.5 to 39.7 nA (33.2 at tt)     the CMFF copies' current floor and the
                                                               output devices that carry the signal set
                                                               every node's noisy gm
vfgm settling at the reset    1.13 mV at ss_cold (1 mV)        vcm's start-up overshoot pulls the CMFF
                                                               gates down before the fall of fgrst
CMFF copy floor               1.39 uA at ff_cold (2 uA)        code 1 at 20 uA leaves int1's copies less
Trim budget                   9.9% (9%)                        half a step plus the drift to 85 C
Crossings                     see ``doc/crossings.rst``        copy floor and ripple at code 0, V_DS
                                                               margin at ff, 85 C, 1.425 V
============================= ================================ ============================================

Each of these stands in ``signoff/pending`` with its figures, and the attempts made on the
ripple and noise rows are recorded in ``doc/design_notes.rst``.
