Design notes
============

Each failure met while the channel was built is listed here with its cause and the fix that the
netlists now carry. Figures come from ``signoff sim`` runs of the schematic at the typical corner,
named by bench. Figures marked *bias alone* come from a transient of ``mudif_bias`` and
``mudif_drv`` with lumped capacitors standing in for the gate loads (17 pF on ``vcm``), run in
ngspice outside signoff at tt on the schematic; that deck is not kept.

Pfet sources out of headroom
----------------------------

The first pfet sources were pfet_01v8 at gm/ID 4 and L = 4 um. Their V_SG near 1.2 V left
``vbp`` too close to ground for the replicas and the bias core at 1.425 V. Every source is now
pfet_01v8_lvt, where a unit of W = 1 um and L = 4 um carries 2 uA at gm/ID 3.9 and V_SG 1.01 V
(``tools/gmid`` table, tt).

Operating-point holder in a transient
-------------------------------------

A 1e12 H inductor from a DC source holds a floating gate for AC and noise, but ngspice stops a
transient that contains one with "timestep too small". The small-signal benches are therefore
commands (``benches/smallsignal.py``). A transient deck runs the reset sequence and prints every
gate's settled voltage, and a second deck holds each gate at that value through the inductor.

pfet_01v8_lvt has no 0.15 um length
-----------------------------------

The first bias netlist drew its boost switches as pfet_01v8_lvt at L = 0.15 um, and ngspice
stopped with "could not find a valid modelname". The kit bins this device from L = 0.35 um.
Those switches are now L = 0.35 um pfets or nfet_01v8_lvt at L = 0.15 um.

Bias core current from the hand estimate
----------------------------------------

The first trim string was sized from the table difference of V_GS between the two core nfets
(110 mV at 8 uA), and the core ran at 5.0 uA (bias alone). The source of the four-finger device sits above
ground, and the devices are in moderate inversion, so the current falls faster than 1/R. The
whole string was scaled to 0.73 and its first segment shortened once more after a second run.
The core now carries 7.98 uA at code 4 (``startup`` bench, tt).

Boost branches running denser than the static replicas
------------------------------------------------------

While ``fgrst`` is high each level replica has a boost branch at the same current density, so
that the level does not move when the boost stops. Drawn as one multi-finger device, the boost
nfet of ``vbp`` carried 7% more current per finger than the single static device, and the levels
sat up to 15 mV low during reset (bias alone). The nfet boost devices now repeat the static device as separate
instances, and the difference between the boosted and the settled level is under 1 mV for every
level (bias alone).

The pfet switch that joined the ``vbp`` boost diode to ``vbp`` had only about 0.5 V of overdrive
and left the diode's drain well above ``vbp``. It is now an nfet_01v8_lvt switch.

vcm buffer overshoot in reset
-----------------------------

The first ``vcm`` buffer was a pfet-input amplifier driving an nfet common-source stage, with a
class-A pull-up boosted in reset and a 1.8 pF dominant-pole capacitor. The clamped nodes, about
18 pF, start from ground at wake. The amplifier output slewed at its 4 uA tail current, so ``vcm``
overshot to about 0.9 V and had not returned when ``fgrst`` fell (bias alone). The buffer now has:

- a pre-charge follower whose gate sits one replica V_GS above ``vref``, so the nodes are charged
  fast and the follower fades out as ``vcm`` arrives;
- a tail that grows thirteenfold in reset, with a 0.5 pF Miller capacitor and a 10 kOhm nulling
  resistor;
- a separate sense input, ``vcmsense``, so that its loop can be cut and measured.

In the whole channel at typical, ``vcm`` stays within 32 mV of its settled value over the last
200 ns of reset (``wake`` bench), and moves by 2.9 mV between sourcing and sinking 60 uA with a
61.8 degree margin (``stab`` bench).

Noise sweep short of the band
-----------------------------

ngspice ends a decade sweep at the last point below its stop frequency, so a ``.noise`` run to
5 MHz ended at 4.73 MHz and the integration refused the band. The sweep now runs 5% past the band
and the integral stops at 5 MHz.

Start-up time read before enable
--------------------------------

With the start-up kick removed, the core stayed at zero current, and the start-up bench found its
95% crossing of that zero current before the enable edge. The bench now looks for the crossing
only after enable, and prints ``t_ns`` only when the reference current has passed 1 uA.

Noise above the limit
---------------------

The channel gives 38.4 nA rms from 10 kHz to 5 MHz at typical against the specification's 25 nA
(``noise`` bench). int1, int2 and int3 each give 27 to 28% of the output noise power and pair C
of int3 gives 16%. The output devices were sized for a g_me of about 63 uS (0.75 of gm at 8 uA and
gm/ID 10.5, from the gm/ID table), where the plan had about 47 uS, so every node carries more
device gm than the plan's 550 uS a side. This is open and stands in ``signoff/pending``.

Trim range at the slow corner
-----------------------------

At ss_cold the untrimmed cutoff is 3.59 MHz, and the search at 27 C and 1.5 V picks code 7, the
top of the range, which gives only 3.82 MHz at -20 C and 1.425 V (``cutoff`` bench). This is open
and stands in ``signoff/pending``.

Wire loads refused by LVS
-------------------------

The estimated wire loads at the end of ``ip/mudif_intcore.spice`` are ideal capacitors, and
signoff's LVS refuses a schematic that holds ideal elements. ``make layout`` writes a copy of the
schematic without them to ``build/layout/mudif_intcore.spice``, and ``signoff/mudif_intcore.toml``
compares the layout with that copy. The copy goes once the schematic drops its wire loads.

Floating-gate wiring of the first floorplan
-------------------------------------------

The first floorplan put the capacitor arrays south of the transistors, with the floating-gate
risers east of the widest group. Every gate then ran a met2 stub of about 40 um from each array
row to its riser, and the narrow input-pair group ran its gate stubs 70 um across. Magic found
112 fF of wiring on ``fgip`` against the 4 fF estimate, and 23.7 fF between ``fgip`` and ``fgin``.
The arrays now sit east of the risers, and every group that holds a floating gate is aligned
against them, so no gate stub is longer than a few um. Floating-gate tracks in a channel have a
level or an empty track between them, and the rows of one gate lie next to each other in the
input array. The figures are now 61.6 fF and 5.9 fF (``signoff extract``, capacitance only).

The move lengthened the node wiring, and ``inp`` and ``inn`` first coupled by 74 fF, because the
halves of each differential pair ran on neighbouring trunks and tracks. Each pair now has another
net or an empty track between its halves, which gives 32.3 fF.

Floating-gate stubs meeting on a riser
--------------------------------------

With the arrays east of the risers, gate stubs reach the risers from both sides, and a stub from
an array row shorted ``fgin`` to ``fgip`` and ``fgop`` where it passed a riser at the height of a
stub from the other side (LVS, first run of this floorplan). The risers of the northern arrays'
gates now lie furthest east, every stub marks the risers that it reaches, and an array row moves
south until its stub keeps 0.9 um from every other stub on those risers.
