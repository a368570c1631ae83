Design notes
============

Each failure met while the channel was built is listed here with its cause and the fix that the
netlists now carry. The first part covers the first build, whose figures come from ``signoff sim``
runs of its schematic at the typical corner, named by bench. Figures marked *bias alone* come
from a transient of ``mudif_bias`` and ``mudif_drv`` with lumped capacitors standing in for the
gate loads (17 pF on ``vcm``), run in ngspice outside signoff at tt on the schematic; that deck
is not kept. The second part covers the second core, drawn and extracted, and the corners.

First build
-----------

Pfet sources out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first pfet sources were pfet_01v8 at gm/ID 4 and L = 4 um. Their V_SG near 1.2 V left
``vbp`` too close to ground for the replicas and the bias core at 1.425 V. Every source is now
pfet_01v8_lvt, where a unit of W = 1 um and L = 4 um carries 2 uA at gm/ID 3.9 and V_SG 1.01 V
(``tools/gmid`` table, tt).

Operating-point holder in a transient
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

A 1e12 H inductor from a DC source holds a floating gate for AC and noise, but ngspice stops a
transient that contains one with "timestep too small". The small-signal benches are therefore
commands (``benches/smallsignal.py``). A transient deck runs the reset sequence and prints every
gate's settled voltage, and a second deck holds each gate at that value through the inductor.

pfet_01v8_lvt has no 0.15 um length
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first bias netlist drew its boost switches as pfet_01v8_lvt at L = 0.15 um, and ngspice
stopped with "could not find a valid modelname". The kit bins this device from L = 0.35 um.
Those switches are now L = 0.35 um pfets or nfet_01v8_lvt at L = 0.15 um.

Bias core current from the hand estimate
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first trim string was sized from the table difference of V_GS between the two core nfets
(110 mV at 8 uA), and the core ran at 5.0 uA (bias alone). The source of the four-finger device sits above
ground, and the devices are in moderate inversion, so the current falls faster than 1/R. The
whole string was scaled to 0.73 and its first segment shortened once more after a second run.
The core now carries 7.98 uA at code 4 (``startup`` bench, tt).

Boost branches running denser than the static replicas
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

While ``fgrst`` is high each level replica has a boost branch at the same current density, so
that the level does not move when the boost stops. Drawn as one multi-finger device, the boost
nfet of ``vbp`` carried 7% more current per finger than the single static device, and the levels
sat up to 15 mV low during reset (bias alone). The nfet boost devices now repeat the static device as separate
instances, and the difference between the boosted and the settled level is under 1 mV for every
level (bias alone).

The pfet switch that joined the ``vbp`` boost diode to ``vbp`` had only about 0.5 V of overdrive
and left the diode's drain well above ``vbp``. It is now an nfet_01v8_lvt switch. The second core
replaced these boost branches (below).

vcm buffer overshoot in reset
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``vcm`` buffer was a pfet-input amplifier driving an nfet common-source stage, with a
class-A pull-up boosted in reset and a 1.8 pF dominant-pole capacitor. The clamped nodes, about
18 pF, start from ground at wake. The amplifier output slewed at its 4 uA tail current, so ``vcm``
overshot to about 0.9 V and had not returned when ``fgrst`` fell (bias alone). The buffer now has:

- a pre-charge follower whose gate sits one replica V_GS above ``vref``, so the nodes are charged
  fast and the follower fades out as ``vcm`` arrives;
- a tail that grows thirteenfold in reset, with a 0.5 pF Miller capacitor and a 10 kOhm nulling
  resistor;
- a separate sense input, ``vcmsense``, so that its loop can be cut and measured.

In the whole channel at typical, ``vcm`` stayed within 32 mV of its settled value over the last
200 ns of reset (``wake`` bench), and moved by 2.9 mV between sourcing and sinking 60 uA with a
61.8 degree margin (``stab`` bench). This buffer collapsed at ff, 85 C and 1.425 V and was
replaced (below).

Noise sweep short of the band
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

ngspice ends a decade sweep at the last point below its stop frequency, so a ``.noise`` run to
5 MHz ended at 4.73 MHz and the integration refused the band. The sweep now runs 5% past the band
and the integral stops at 5 MHz.

Start-up time read before enable
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the start-up kick removed, the core stayed at zero current, and the start-up bench found its
95% crossing of that zero current before the enable edge. The bench now looks for the crossing
only after enable, and prints ``t_ns`` only when the reference current has passed 1 uA.

Second core and the corners
---------------------------

Figures in this part name their bench. *Extracted* figures come from the core's extracted layout
with the other blocks as schematics, through ``signoff sim signoff/mudif.toml``; the last whole
``signoff run signoff/mudif.toml -j 8`` gave the figures that the README lists. Figures marked
*scratch* come from decks under ``build/`` that are not kept: an operating-point and ``.noise``
deck of the channel (``op``) at code 4, a reset transient of the channel with bias_en at 100 ns
and fg_rst falling at 460 ns (``tr``), a DC deck of one transmission gate (``tg``) and a deck of
the bias alone (``bias``).

Noise above the limit
~~~~~~~~~~~~~~~~~~~~~

The first build gave 38.4 nA at tt. Its output devices, CMFF copies and input pairs together made
90% of the noise power, and every node side carried about 640 uS of noisy gm. Three attempts were
made, each at tt and code 4 with 20 uA and dark (scratch ``op``, schematic with the MIM bottom
plates estimated at 2% of the plate, which is Magic's 12.4 aF/um2 of metal3 against 2 fF/um2 of
MIM plus fringe; the first build had estimated 15%):

1. The second core: one CMFF gate, output devices W = 2.5, L = 3 um at 8 uA and k_o = 0.85 (gm/ID
   6.6), CMFF copies W = 2.2, L = 6 um, input pairs W = 12, L = 1.5 um at 8 uA. 30.9 nA. Shares:
   input pairs 33% (a third flicker), output devices 35%, CMFF copies 17%, sources 13%, load 4%.
2. Input pairs at 4 uA (gm 80 uS, gm/ID 20): 28.5 nA dark and 29.7 nA at 20 uA. Output devices 43%
   (17% flicker), input pairs 19%, CMFF copies 21%, sources 13%.
3. Output devices at W = 3.5, L = 4 um with 32 coupling units, and input pairs at 3 uA: 27.3 nA dark
   and 28.4 nA at 20 uA, with the CMFF copies down to 3.95 uA at 20 uA. The output coupling grew to
   2.4 pF a gate, and ``vfgo`` to 17 pF of gates, for 0.5 nA.

A fourth run lowered the output current to 6 uA (24.6 nA dark), but at 20 uA the CMFF copies of
int1 fell to 0.43 uA and the noise rose to 36.6 nA, so the common mode of a full-scale photocurrent
sets a floor on the copies' current.

The extracted core then needed more g_me for the same cutoff (below), and the corners needed the
input pairs back at 8 uA and wider copies for headroom and the copies' floor. The channel now gives
33.2 nA at tt and 28.5 to 39.7 nA over the corners (``noise`` bench, extracted). At tt, with 20 uA,
the output devices give 41% of the noise power (20% flicker), the input pairs 33% (14% flicker), the
CMFF copies 14%, the drain sources 8% and the load 2%. Each node side carries two output devices at
66 uS, which the 2 pF photodiode sets through g_me, an input device at 145 uS, which the copies'
floor sets, and their copies and sources at 8 uA, which the 20 uA signal swing sets. The row stays
in ``signoff/pending``.

Reset switches without overdrive
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An nfet_01v8_lvt switch of W = 0.42, L = 0.5 um passing a 0.7 V level at ss, -20 C and 1.425 V has
98 kOhm, and 843 kOhm at 0.8 V (scratch ``tg``). Every gate is now reset through a transmission
gate whose pfet has its well on the level it passes, which removes the pfet's body effect: W = 1,
L = 0.15 um with W = 2, L = 0.35 um stays under 18 kOhm from 0.5 to 1.0 V there, against 43 kOhm at
0.7 V with the well on vdd. The output and CMFF gates carry 1.8 and 4.2 pF, so their pairs were
first sized like the input gates', and at ss_cold their gates were then 1.1 and 3.7 mV from their
levels at the fall of fgrst (``wake`` bench, extracted). They are now two and four times wider, and
every gate is within 0.4 mV of its level at every locked corner; the edge's own injection is at
most 1.2 mV and matched within 0.3 mV in each pair.

Levels moving when the boosts stop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first build's boost branches fed each level through a switch from a separate diode, and at
ss_cold the output-gate boost node sat at 1.14 V. The boosts of the second core are replicas on the
level node itself, each with its own foot switch, and every static replica has a twin foot that is
always on, so the density is the same with the boosts on or off. The boosts run from ``clamp``,
which falls one cycle after fgrst, so the levels hold while the gates are sampled.

The replicas first took their current from ``vbp``, whose pfets need about 0.5 V of V_SD; at ss and
-20 C vfgm reaches 1.05 V, and its source entered triode. They now run from ``vbr``, a pfet_01v8_lvt
diode at 1 uA/um and L = 2 um, whose sources need about 0.25 V.

The switch that gates ``vbr`` onto the boost sources was first an lvt pair at minimum length. At ff
and 85 C it leaked 0.3 uA into ``vbr`` once the boosts were off, so the vfgo replica carried 13.59 uA
awake against 13.90 uA in reset and the level moved by 5 mV (scratch ``bias``). A regular-threshold
pair at L = 0.5 um did not leak, but at mid-rail it barely conducted, and ``gbr`` settled with about
150 ns at tt (scratch ``tr``). The switch is now lvt at L = 1 um.

Bias too slow for the reset window
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With every copy on the core's own ``vn`` and the core pfets at L = 4 um, the core settled with a
53 ns time constant at tt, and the levels still moved by several mV at the fall of fgrst (scratch
``tr``). A distribution diode, ``vnd``, now carries every copy, and the core pfets are at L = 2 um.
The boost copies were then on a switched gate line, ``gbn``, driven from ``vnd`` through a
transmission gate, and at ss and -20 C that line came up so late that the levels moved by 33 to 52 mV
over the last 100 ns of reset; halving the distribution current to save supply made it worse. The
boost copies now sit on ``vnd`` with their own feet, and ``vnd`` carries 16 uA. The levels are within
0.7 mV of their final values at the fall of fgrst at every locked corner but ss_cold and ss_hot,
where vfgm is 1.13 and 0.81 mV off: vcm's start-up overshoot pulls the CMFF gates down about 150 ns
before the fall. That is listed in ``signoff/pending``.

vcm collapsing at ff, 85 C, 1.425 V
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first buffer's pfet pair had its tail on ``vbp``, whose V_SD,sat of 0.5 to 0.6 V did not fit at
1.425 V, and vcm fell to about 0.3 V in reset at ff_hot. The buffer now senses with a wide
pfet_01v8_lvt pair at about 0.1 uA/um, whose well sits on its tail, from a tail diode of its own far
below the density of ``vbr``. A reset sink sixteen times the awake one is switched in while clamp is
high, at the mirror's density in both states, and the pull-up grows to 0.35 mA, so vcm holds the same
offset in reset and awake. The pre-charge follower and the decoupling capacitor were dropped: the
follower fed its replica current into vref, and a smaller awake load is more stable with Miller
compensation. vcm is now within 2.8 mV of its final value over the last 100 ns of reset at every
locked corner, moves by at most 0.36 mV between sourcing and sinking 60 uA, and keeps at least 61
degrees of margin (``wake`` and ``stab`` benches, extracted). The divider's first top switch, about
7 kOhm, put vref at 0.394 vdd; a wider one gives 0.399 vdd.

Cutoff lost to the extracted wiring
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the core drawn, Magic found 243 fF on ``inp`` against the 50 fF estimate, 59 to 101 fF on each
drain against 10 fF, and 58 to 88 fF on each floating gate against 4 to 6 fF. The untrimmed cutoff at
tt fell from 5.15 to 4.16 MHz, and code 7 reached only 4.67 MHz (``cutoff`` bench, extracted). Lowering
the trim resistor alone would have raised every current by about 40%, past the supply budget, because
the output devices ran at gm/ID 6.6, where gm follows the square root of the current. The output
device and its bias unit are now W = 3, L = 2.5 um (gm/ID 8.1 at 8 uA) with the trim string 15%
shorter, which puts 5.06 MHz at code 4 with 469 uA at tt. The input pairs went back to 8 uA and the
copies to W = 3.3 um for the corners (below), and the supply is now 516 uA at tt.

Trim step narrower than drawn
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first string's taps were 7.9% apart in R, but the switches and contact heads made them 7.5%,
and the cutoff moved only 5.3% a code on the extracted core, because it follows about R to the power
-0.7. The ss corners then ended at code 7 and the ff corners at code 0. The string now steps R by
11.7% a code, which moves the cutoff by 7.9%, and its centre was placed from the spread at 27 C and
1.5 V so that every process and passives case picks codes 1 to 6 (``doc/trim_table.rst``). Half a
step and the worst drift at a fixed code come to 9.9%, against the plan's 9%; the cutoff row holds at
every locked corner, from 4.51 to 5.32 MHz. The trim search's step constant follows the string.

V_DS margins and the copies' floor at the hot corners
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the input pairs at 4 uA, int1's common-mode gain at 20 uA pulled its CMFF diodes and the sense
node down, and the sense copies of int1 had -73 mV of V_DS margin at ff_hot; at ss_hot, code 6 and
85 C, int3's CMFF copies (V_dsat 0.505 V) had -147 mV (``wake`` bench, extracted, first vcm buffer).
The input pairs are back at 8 uA, the copies are W = 3.3 um at L = 6 um with forty coupling units, and
every device now keeps 55 to 198 mV of margin at the locked corners. The least copy current is 3.0 uA
or more at every locked corner but ff_cold, where it is 1.39 uA at code 1 against the plan's 2 uA;
that is listed in ``signoff/pending``.

Ripple at ss_hot
~~~~~~~~~~~~~~~~

The ripple row misses at ss_hot by a few hundredths of a dB. With the first trim string, the passband
at ss_hot drooped toward the band edge (about -1.2 dB at 3.98 MHz, dark), and at ff_cold with 20 uA
it peaked (+0.86 dB at 3.98 MHz), so the loss that the input pair's Q compensation cancels moves with temperature and with
the photocurrent, which raises int1's input-pair current and gm. Four attempts were made (``cutoff``
bench, extracted):

1. Q units from three to two, with the first trim string: three units gave 1.26 dB at ff_cold with
   20 uA, two gave 1.005 dB at ss_hot and 0.96 dB at ff_cold.
2. int2's capacitors over 0.70 to 1.13 pF and int3's over 1.87 to 2.02 pF: no value lowered the
   worst case below that of 0.90 and 2.02 pF, because each change also moved the trimmed codes.
3. Input devices at W = 8, L = 2 um, whose gm varies less with current: 1.034 dB at ss_hot.
4. The 7.9% trim string: 1.02 dB at ss_hot with two units, and with three units 0.86 dB at ss_hot but
   1.25 dB at ff_cold.

One coupling ratio cannot hold both ends, and the row stays in ``signoff/pending`` with 1.02 dB.

Benches on the extracted core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

An extracted core renames its devices, splits them into fingers and swaps drain and source freely,
and the benches first failed on it: the noise and wake benches looked their roles up by name, the
hold bench refused a switch with the gate on its source, and the wake bench read each copy finger as a
copy, so the least copy current came out at half its value. Roles now follow each device's wiring,
copy fingers are summed by the nets they share, and the hold bench counts a switch from either end
(``tests/test_benches.py`` covers each). The wake bench first compared each gate with its level at
the midpoint of the fgrst edge, where the edge's coupling into the 15 switches put an 8 mV spike on
vfgo at tt; it now reads 2 ns before the edge and prints the edge's injection apart.

Layout
------

Wire loads refused by LVS
~~~~~~~~~~~~~~~~~~~~~~~~~

The estimated wire loads at the end of ``ip/mudif_intcore.spice`` were ideal capacitors, and
signoff's LVS refuses a schematic that holds ideal elements. While the layout was first drawn,
``make layout`` wrote a copy of the schematic without them for LVS. The schematic has since
dropped its wire loads, because every row now simulates the extracted core, and LVS compares
``ip/mudif_intcore.spice`` itself.

Floating-gate wiring of the first floorplan
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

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
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the arrays east of the risers, gate stubs reach the risers from both sides, and a stub from
an array row shorted ``fgin`` to ``fgip`` and ``fgop`` where it passed a riser at the height of a
stub from the other side (LVS, first run of this floorplan). The risers of the northern arrays'
gates now lie furthest east, every stub marks the risers that it reaches, and an array row moves
south until its stub keeps 0.9 um from every other stub on those risers.

Model
-----

The model bench holds each integrator and the load at the channel's operating point and fits
each port's admittance between 100 kHz and 20 MHz, where the measured conductances, g_me and
capacitances vary by less than 0.5% (model bench at tt, extracted core). Three faults were found
while it was first built, each in a ``signoff sim ... model --corner tt`` run.

Static shapes from the turns of the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first quasi-static sweep took every sample of each pass, and the rising pass began exactly
at the turn where the capacitive current of the node had not yet built up. The mean of the two
passes then held a spike of about 0.9 uA at 0 V, the fitted even terms scaled with each node's
capacitance, and the model's THD read -34 dB. The samples within 50 ns after each turn are now
left out, the fitted node current is the straight line of its -1.1 uS conductance, and the THD
reads -52.5 dB at tt.

Drains excited together
~~~~~~~~~~~~~~~~~~~~~~~

The first model took each drain's admittance from one AC run that moved every drain of every
integrator at once, and kept only the diagonal. A drain couples back through its C_gd onto the
output gate that all pairs of its integrator share, so the pairs' drains loaded one another,
and the model's DC transimpedance came out 1.3% low, with every node's current balance off by
0.2 to 0.4% when the channel's own node voltages were put in. Each pair name is now excited in a
run of its own, every integrator is a full port admittance, and the DC transimpedance agrees
within 0.5% at every corner, with the cutoff within 0.9 to 2.8%.

Operating point of the blocks
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The blocks were first held at the node voltages where the settle transient ended, which lie up to
4 mV from the held channel's own operating point. They are now held at the voltages that the
channel's AC deck writes after its operating point. This moved the model's cutoff by less than
0.1%, so it did not cause the errors above.

Distortion against the transistors
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The model gives -52.5 dB of THD at tt for 10 uA peak of differential input at 1 MHz about
10 uA. A scratch transient of the whole channel at tt and code 4, run by hand and not kept, gave
-48.4 dB for the same input (second harmonic -48.7 dBc, third -59.8 dBc) and -43.7 dB for the
photocurrent applied single-ended. The model takes each port's bend against its own node's
differential voltage only, so it leaves out the common mode and the drains' own swing, and it
understates the distortion by about 4 dB. The stretch row is met by both.

Planted circuit fault
~~~~~~~~~~~~~~~~~~~~~

``tests/faults/int3_capacitor_decimal.patch`` draws int3's integrating capacitors 316 um wide in
place of 31.6 um. In a ``signoff sim ... model --corner tt`` run on a patched copy the model's
cutoff fell from 5.07 to 1.09 MHz with the channel's at 1.09 MHz and code 7, and the sign-off
run catches it by the cutoff row.
