MUDIF datasheet
===============

MUDIF turns the current of a laser's monitor photodiode into a differential voltage for the
power-control loop of a burst-mode PON transmitter. The photodiode current enters a fully
differential third-order 0.5 dB Chebyshev lowpass with a 5.0 MHz cutoff, made of three
current-mode integrators with multiple-input floating gates in a leapfrog, and leaves as
10 kOhm times the photocurrent across a kit-resistor load. Each integrator's output drains are
sourced by pfet copies on one floating-gate CMFF mirror, and int1's input common mode is held by
a loop of its own, so the common mode of the single-ended photocurrent flows into int1's input
sources. The channel is built in SKY130 at 1.5 V. It sleeps between bursts, and its sequencer
wakes it in 16 cycles of a 50 MHz clock.

Every figure below comes from one ``signoff run signoff/mudif.toml -j 8`` of the present
sources at the five locked corners, with the integrator core simulated from its extracted
layout (capacitance only) in all three integrators and the bias, common-mode loop, drivers and
load as schematics. A figure marked *model* comes from the Python model in ``model/``, whose parameters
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
trim[2:0]  in        bias code; each code moves the cutoff by about 8.5%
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
enable to output within 1%, 20 uA (us)         0.94    0.74    1.50    0.83    1.14
``ready`` to output within 1% (us)             0.54    0.34    1.10    0.42    0.74
int1's common mode after the release (mV)      2.2     1.1     6.5     1.8     9.2
its peak in the first 500 ns (mV)              60      5       133     6       107
supply current during the 16 reset cycles (uA) 883     753     879     1068    656
============================================== ======= ======= ======= ======= =======

Size the supply and its decoupling for this current, which flows at every wake.

The limit on the wake is 2.5 us. int1's common mode is read against its clamped value just
before the clamps open. While the clamps are closed the common-mode loop is held at its dark
balance, so the 10 uA common mode of a 20 uA photocurrent lands on the loop at the release, and
at the fast corners the node's common mode peaks by about 0.1 V before the loop brings it back.
The picture shows the wake at tt, with the sequencer co-simulated in Icarus through ngspice's
d_cosim:

.. image:: mudif_wake.png

Trim
----

The code is chosen once per process at 27 C and 1.5 V, and then held over supply and
temperature. Each bench that runs trimmed searches for its own code, and the table gives the
code that the search chose and the cutoff at 10 uA with code 4 (untrimmed).

=========================================== ======= ======= ======= ======= =======
Trim (extracted core)                       tt      ss_cold ff_hot  ss_hot  ff_cold
=========================================== ======= ======= ======= ======= =======
untrimmed cutoff at code 4, 10 uA (MHz)     5.16    4.14    6.23    4.05    6.72
chosen code                                 4       6       1       6       1
=========================================== ======= ======= ======= ======= =======

The spread over process and passives at 27 C, and the drift of a fixed code, are recorded in
``doc/trim_table.rst``.

Figures at the corners
----------------------

=============================================== =========== ====== ======= ====== ====== ======= ========
Row                                             Limit       tt     ss_cold ff_hot ss_hot ff_cold Source
=============================================== =========== ====== ======= ====== ====== ======= ========
Wake, enable to 1% of final, 20 uA (us)         at most 2.5 0.94   0.74    1.50   0.83   1.14    channel
Cutoff, dark (MHz)                              4.4 to 5.6  5.13   5.06    4.86   4.75   4.99    channel
Cutoff, 20 uA (MHz)                             4.4 to 5.6  5.16   5.15    4.79   4.78   5.07    channel
Passband ripple, dark (dB)                      at most 1.0 0.53   0.60    0.55   0.71   0.52    channel
Passband ripple, 20 uA (dB)                     at most 1.0 1.18   1.21    1.31   0.68   1.96    channel
Floating-gate droop over 100 us (mV)            at most 5   0.20   0.29    0.21   0.19   0.12    channel
CMRR, 16 mismatch samples, worst (dB)           at least 25 42.8                                 channel
Supply current, dark, code 4 (uA)               at most 530 312    207     495    290    353     channel
Power-down current (uA)                         at most 2   0.001  0.0003  0.18   0.005  0.0005  channel
Input noise, 10 kHz to 5 MHz, worst (nA rms)    at most 25  23.6   23.0    24.7   27.6   21.9    channel
1 MHz over 20 MHz gain (dB)                     at least 30 43.6   44.2    45.0   45.4   44.9    channel
Worst loop phase margin (deg)                   at least 60 74.0   81.8    63.1   80.0   66.2    channel
Bias start-up to 95% (ns)                       at most 250 22.1   33.3    16.2   29.8   16.3    channel
Model cutoff against the transistors (%)        at most 5   0.08   0.06    0.06   0.09   0.01    model
THD, 10 uA peak differential at 1 MHz (dB)      stretch -40 -42.2  -41.6   -38.3  -44.9  -30.6   model
=============================================== =========== ====== ======= ====== ====== ======= ========

*channel* means the whole channel as transistors, with the extracted core and the other blocks
as schematics. The limit on the supply current holds at tt only. The CMRR row is judged at tt
on 16 fixed-seed mismatch samples. The supply bench runs at code 4 at every corner, so the
slow corners, which run at code 6 when trimmed, draw more than this table gives. The worst
phase margin is of the vcm buffer at the fast corners; int1's and int3's loops keep 89 degrees
and int1's common-mode loop 82 degrees or more, dark and with 20 uA.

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
DC transimpedance, transistors (kOhm)               9.72    10.76   8.62    10.81   8.29
DC transimpedance, model (kOhm)                     9.71    10.75   8.61    10.80   8.28
cutoff, transistors (MHz)                           5.16    5.11    4.85    4.79    4.95
cutoff, model (MHz)                                 5.16    5.11    4.84    4.78    4.95
ripple, transistors (dB)                            0.74    0.71    0.79    0.58    0.94
ripple, model (dB)                                  0.74    0.71    0.79    0.59    0.94
input noise, model (nA rms)                         23.0    22.0    23.8    27.1    19.5
floating-gate droop over 100 us, model (mV)         0.11    0.10    0.21    0.16    0.12
=================================================== ======= ======= ======= ======= =======

.. image:: mudif_response.png

Model against the transistors
-----------------------------

The model builds each integrator, and the load, as a measured table of its port admittance over
both halves of every port, differential and common mode, at the channel's own operating point with
the gates held at their reset values; int1's block includes its common-mode loop. The leapfrog's
node equations then join the blocks by the wiring of ``mudif_filter``, with the photodiode's 2 pF
on node 1. Each port's static current beyond its linear term is a polynomial in its node's and
drains' differential and common-mode voltages, fitted to a multi-tone sweep, and the distortion is
solved by harmonic balance. The same bench takes each port's noise density from ``.noise`` and
each gate's leakage at the operating point.

The model's cutoff lies within 0.1% of the transistors' and its DC transimpedance within 0.2%. At
tt and code 4 a transient of the whole channel on transistors gives -42.5 dB of THD for 10 uA peak
of differential input at 1 MHz about 10 uA, against the model's -42.2 dB, and -36.7 dB with the
photocurrent applied single-ended (10 uA plus 10 uA peak into ``inp``), against the model's
-36.0 dB (``make thd``, extracted core). The single-ended figure is the one that a photodiode
gives: its second harmonic comes from the common mode at int1, which the unequal sides of each
output pair turn into signal. The longer records (cutoff over every code, distortion over
amplitude and frequency, the noise spectrum by node) are in ``doc/model_records.rst``.

Noise
-----

.. image:: mudif_noise.png

At tt with code 4 the noise bench gives 23.6 nA rms, dark and with 20 uA, and ss_hot at code 6
gives 27.6 nA, above the limit of 25 nA. At ss_hot the output devices give 41% of the noise power
as thermal and 23% as flicker noise, the input pairs 15% and 4%, the CMFF copies 9%, int1's and
the other input sources 4%, and the load 3%; the common-mode loop and the bias add nothing to the
differential output. The attempts made on the row are in ``doc/design_notes.rst``.

Dark offset
-----------

The dark output offset, referred to the input, is at most 852 nA over the 16 fixed-seed mismatch
samples of the CMRR row at tt (``cmrr`` bench, extracted core), against the plan's 1 uA. The same
bench estimates its spread from each device's gm at the operating point, the kit's threshold
mismatch coefficient over the square root of its gate area, and the transfer of a current at the
device's node to the output. That estimate is 351 to 383 nA rms over the samples, and its largest
part is the CMFF copies (233 to 255 nA), ahead of the output devices (195 to 209 nA), the input
sources (151 to 172 nA) and the input pairs (85 to 92 nA). The copies are pfet_01v8_lvt, whose
coefficient in the kit (10.9 mV um) is about three times the nfet_01v8's.

Area
----

The integrator core is drawn: 225.7 x 97.5 um (0.022 mm2), DRC and LVS clean in
``signoff/mudif_intcore.toml``, and its extracted cutoff lies 5.6% below its schematic's at code 4
and tt (``doc/layout_parasitics.rst``). The rest of the channel is not drawn. Its area is
estimated at about 0.11 mm2: three cores (0.066 mm2), the integrating capacitors of int2 and int3
at 1.3 times their plate area (0.004 mm2), the common-mode loop at three times its devices' and
capacitors' area (0.005 mm2), the load at 1.5 times its devices' area (0.003 mm2), the bias and
drivers at four times theirs (0.013 mm2), the sequencer at its 50 x 50 um die from the stock flow
(0.0025 mm2), and 15% for wiring between blocks.

.. image:: mudif_intcore.png

Rows not met
------------

============================= ================================ ============================================
Row or budget                 Best figure                      Reason
============================= ================================ ============================================
Passband ripple               1.96 dB at ff_cold with 20 uA    the unequal gm of each output pair's sides
                              (0.52 to 0.71 dB dark)           at full scale turns int1's common mode
                                                               into signal near the band edge
Input noise                   27.6 nA at ss_hot (23.6 at tt)   the output devices, set by g_me, give 64%
                                                               of the power at ss_hot
Node loading                  net -0.88 to +0.31 uS a side     the devices' own loading is several uS,
                                                               cancelled by the Q compensation
V_DS margin after release     21.7 mV at ff_hot (50 mV)        int1's common-mode peak at the release
Crossings                     see ``doc/crossings.rst``        ripple, and the code-0 crossing's source
                                                               current and common mode
============================= ================================ ============================================

Each of these stands in ``signoff/pending`` with its figures, and the attempts made on the
ripple and noise rows are recorded in ``doc/design_notes.rst``.
