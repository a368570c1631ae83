Model records
=============

The model is the three integrators and the load, each measured by the model bench of
``signoff/mudif.toml`` at the channel's operating point with 10 uA of photocurrent and joined
by the wiring of ``mudif_filter``. Each block is a table of its port admittance, in the
differential halves and common modes of its ports, so int1's common-mode loop and the
conversion of a node's common mode into a differential current at the unbalanced operating
point are part of the linear network. Each port's static current beyond its linear term is a
polynomial of order 4 in its node's and its drains' differential and common-mode voltages,
fitted to a sweep with the CMFF mirror held still. The sense copies' current passes through the
mirror's measured transfer, because the mirror cancels the output devices' even-order current
only at low frequency. The distortion comes from harmonic balance. int1's common-mode loop is
linear in the model.

Each section below says which ``make`` target made it and whether the integrator core was the
extracted layout or the schematic. The other blocks are always schematics. The file is written
by ``model/records.py``; do not edit it by hand.

Cutoff over the trim codes
--------------------------

These figures come from ``model/records.py``, which ``make model-records`` runs. It runs the
model bench at tt (1.5 V, 27 C) with each trim code forced through the corners of
``tools/corners.toml``, with the schematic of the integrator core. The transistors'
cutoff is the channel's AC run, and the model's comes from the block simulations at the same
code.

====  =================  ===========  =========  =================  ==============
code  transistors (MHz)  model (MHz)  error (%)  model ripple (dB)  model THD (dB)
====  =================  ===========  =========  =================  ==============
0     4.414              4.414        0.01       2.07               -32.8         
1     4.816              4.814        0.06       1.78               -36.3         
2     5.265              5.260        0.09       1.52               -40.3         
3     5.753              5.753        0.01       1.30               -44.6         
4     6.290              6.291        0.01       1.11               -49.1         
5     6.859              6.860        0.01       0.93               -52.7         
6     7.485              7.476        0.12       0.76               -53.4         
7     8.134              8.138        0.05       0.61               -51.4         
====  =================  ===========  =========  =================  ==============

Distortion
----------

THD of the model at code 4 in dB (``model/records.py``), for an input of the given peak of
differential current (rows, uA) and frequency (columns, MHz) about the 10 uA operating point.
The differential input puts half of the peak into ``inp`` and takes half out of ``inn``. The
single-ended input puts all of it into ``inp``, so its common mode is half the peak. The sweep
that the bends are fitted to reaches about 18 uA of differential peak, and the model
extrapolates beyond it.

Differential:

=========  =======  =======  =====  =====  =====  =====
peak (uA)  0.1 MHz  0.3 MHz  1 MHz  2 MHz  3 MHz  4 MHz
=========  =======  =======  =====  =====  =====  =====
2          -68.3    -67.9    -63.5  -54.1  -48.1  -49.5
5          -60.0    -59.6    -55.5  -46.1  -40.2  -41.5
10         -53.1    -52.8    -49.1  -39.8  -34.2  -35.6
15         -48.3    -48.1    -45.2  -35.9  -30.8  -32.3
20         -44.4    -44.4    -42.0  -32.9  -28.4  -30.0
=========  =======  =======  =====  =====  =====  =====

Single-ended:

=========  =======  =======  =====  =====  =====  =====
peak (uA)  0.1 MHz  0.3 MHz  1 MHz  2 MHz  3 MHz  4 MHz
=========  =======  =======  =====  =====  =====  =====
2          -66.8    -61.4    -50.4  -44.7  -43.4  -48.4
5          -58.6    -53.3    -42.3  -36.5  -35.4  -40.5
10         -51.9    -46.9    -35.9  -30.0  -29.3  -34.6
15         -47.3    -42.9    -31.6  -25.5  -25.7  -31.4
20         -43.6    -39.7    -28.0  -21.6  -23.0  -29.2
=========  =======  =======  =====  =====  =====  =====

Noise spectrum
--------------

The model's input-referred noise density at code 4 (``model/records.py``), and each node's
share of its power in percent. Node 1 holds int1 and int2's pair B, and the output node holds
the load and int3's pair C.

====  ===========  ======  ======  ======  ======
kHz   pA/sqrt(Hz)  node 1  node 2  node 3  output
====  ===========  ======  ======  ======  ======
10    45.40        31      25      24      20    
100   18.95        31      25      24      20    
1000  10.91        29      28      22      21    
1995  10.04        28      34      17      22    
5012  11.03        17      51      20      12    
====  ===========  ======  ======  ======  ======

Distortion against the transistors
----------------------------------

These figures come from ``model/records.py --thd``, which ``make thd`` runs. It runs the
``distortion`` bench (a transient of the whole channel on transistors, woken through its reset)
and the model bench of ``tools/corners.toml`` at tt (1.5 V, 27 C), each at the code that its own
trim search chooses (code 4), with the extracted layout of the integrator core. The
input is 10 uA peak of differential current at 1 MHz about 10 uA, read over four whole periods
once the channel has settled. The aim is agreement within 2 dB. The model takes int1's
common-mode loop as linear, so it leaves out the loop's own distortion of node 1's common mode,
which only the single-ended input moves.

The single-ended transistor figure, for the datasheet, is -36.7 dB of THD.

THD in dB:

==========================  ===========  =====  ===================
input                       transistors  model  model - transistors
==========================  ===========  =====  ===================
differential                -42.5        -42.2  +0.3               
single-ended, all into inp  -36.7        -36.0  +0.7               
==========================  ===========  =====  ===================

Second and third harmonics in dBc:

==========================  ==============  ========  ==============  ========
input                       H2 transistors  H2 model  H3 transistors  H3 model
==========================  ==============  ========  ==============  ========
differential                -43.0           -42.7     -51.9           -52.1   
single-ended, all into inp  -37.3           -36.5     -45.7           -45.1   
==========================  ==============  ========  ==============  ========
