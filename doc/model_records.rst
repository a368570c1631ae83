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
``tools/corners.toml``, with the extracted layout of the integrator core. The transistors'
cutoff is the channel's AC run, and the model's comes from the block simulations at the same
code.

====  =================  ===========  =========  =================  ==============
code  transistors (MHz)  model (MHz)  error (%)  model ripple (dB)  model THD (dB)
====  =================  ===========  =========  =================  ==============
0     3.528              3.530        0.06       1.03               -22.6         
1     3.866              3.864        0.05       0.95               -26.1         
2     4.255              4.251        0.09       0.86               -30.8         
3     4.689              4.684        0.10       0.80               -36.3         
4     5.162              5.158        0.08       0.74               -42.2         
5     5.673              5.672        0.02       0.68               -48.4         
6     6.225              6.223        0.04       0.60               -53.8         
7     6.827              6.820        0.10       0.54               -54.4         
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
2          -70.0    -68.7    -56.7  -46.9  -45.7  -46.3
5          -61.8    -60.5    -48.6  -38.9  -37.8  -38.4
10         -54.8    -53.9    -42.2  -32.7  -31.8  -32.4
15         -50.0    -49.4    -38.0  -29.0  -28.3  -28.9
20         -46.0    -45.7    -34.7  -26.3  -25.9  -26.5
=========  =======  =======  =====  =====  =====  =====

Single-ended:

=========  =======  =======  =====  =====  =====  =====
peak (uA)  0.1 MHz  0.3 MHz  1 MHz  2 MHz  3 MHz  4 MHz
=========  =======  =======  =====  =====  =====  =====
2          -64.6    -59.6    -50.9  -39.2  -38.5  -41.3
5          -56.5    -51.4    -42.7  -31.2  -30.5  -33.3
10         -50.0    -44.7    -36.0  -25.0  -24.6  -27.3
15         -45.8    -40.1    -31.0  -21.3  -21.1  -24.0
20         -42.3    -36.1    -26.1  -18.5  -18.9  -21.8
=========  =======  =======  =====  =====  =====  =====

Noise spectrum
--------------

The model's input-referred noise density at code 4 (``model/records.py``), and each node's
share of its power in percent. Node 1 holds int1 and int2's pair B, and the output node holds
the load and int3's pair C.

====  ===========  ======  ======  ======  ======
kHz   pA/sqrt(Hz)  node 1  node 2  node 3  output
====  ===========  ======  ======  ======  ======
10    37.38        35      24      22      20    
100   16.03        33      24      22      20    
1000  9.63         31      27      20      22    
1995  8.94         29      34      15      23    
5012  12.54        13      42      29      16    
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
