Design notes
============

Each failure met while the channel was built is listed here with its cause and the fix that the
netlists now carry. The first part covers the first build, whose figures come from ``signoff sim``
runs of its schematic at the typical corner, named by bench. Figures marked *bias alone* come
from a transient of ``mudif_bias`` and ``mudif_drv`` with lumped capacitors standing in for the
gate loads (17 pF on ``vcm``), run in ngspice outside signoff at tt on the schematic; that deck
is not kept. The second part covers the second core, drawn and extracted, and the corners, and
the third part the third core, which replaced it.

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
commands (``benches/smallsignal.py``). A transient deck runs the reset sequence, further decks run
the awake channel on until it has stopped moving (see "Held points taken before the channel
settled" below) and print every gate's settled voltage, and a last deck holds each gate at that
value through the inductor.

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

Third core
----------

The third core makes each pfet CMFF copy its drain's only source, holds int1's input common mode
with a loop of its own (``mudif_cmloop``), runs the input pairs in strong inversion from their own
level and source lines in int1 and in int2 and int3, and is drawn with each floating gate's devices
beside its own coupling array. Figures in this part name their run. *Extracted* figures come from
``signoff sim signoff/mudif.toml`` or ``signoff run`` with the core's extracted layout and the other
blocks as schematics; *schematic* figures come from the same benches with ``--schematic``.
*Scratch* figures come from a deck of the whole channel under ``build/`` that is not kept (``ch``: a
3 us wake transient at tt and code 4 with 20 uA) or from the bench decks rerun by hand with one
change (named with each figure).

Operating point of the held common-mode loop
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The small-signal benches hold every floating gate at its settled value. With the loop's sense and
reference gates held, nothing sets the loop's first-stage output at DC, and at code 1 with 20 uA
the held operating point put int1's nodes at 1.17 V where the settle transient had left them at
0.71 and 0.49 V (``cutoff`` bench, schematic). The first stage's output ``o1`` is now held like
the gates, and the held point lies within 20 mV of the transient's.

Held points taken before the channel settled
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Every held-point bench (the trim search, ``cutoff``, ``noise``, ``cmrr``, ``stab`` and ``model``)
took its gate values and nodesets from a settle transient of a fixed 3 us, and nothing checked
that the held nodes had stopped moving. With photocurrent, int1's common mode keeps moving long
after the clamps open while the differential output is already within 1% of final, so no wake
figure showed it. At ff_cold with 20 uA and code 1, ``vbpi1`` still rose at 39.8 mV/us at 3 us,
and int1's CMFF sense node ``vs`` rose from 0.626 to 0.659 V and ``inn`` fell from 0.625 to
0.603 V before they stopped (a scratch rerun of the ``cutoff`` bench's settle deck continued to
33 us). The ripple there was read as 1.60 dB from the 3 us point.

The settle now runs on: after the 3 us reset run, the awake channel continues in 10 us runs from
the last run's node voltages until every held gate and every loop node (int1's nodes, the
common-mode loop, the other integrators' nodes, each core's ``vs``, ``vcm`` and the outputs)
moves less than 0.1 mV/us over the last microsecond, in at most ten runs. Each settle prints its
length and its fastest rate as figures (``*_settle_us``, ``*_settle_mv_us``) and each node's rate
in its log, and a bench whose settle has not stopped fails. A continued run agrees with one
unbroken 1 ns transient to 0.1 mV at 6 and 15 us (scratch, ff_cold, 20 uA). In the whole
sign-off run the 158 settles end at 0.002 to 0.016 mV/us; the 20 uA point needs 23 us at ff_cold
and 13 us elsewhere, and the dark and 10 uA points 13 us. Run on to 33 us, the channel still
moves by about 0.005 mV/us (scratch, ff_cold and ff_hot with 20 uA). ``test_the_reset_run_alone_leaves_the_channel_moving_at_ff_cold_with_20_ua``
runs the 3 us settle alone at ff_cold with 20 uA and keeps it failing the bound.

Settled, the ripple with 20 uA is 1.96 dB at ff_cold, 1.31 dB at ff_hot, 1.18 dB at tt, 1.21 dB
at ss_cold and 0.68 dB at ss_hot, against 1.60, 1.15, 1.15, 1.21 and 0.68 dB from the 3 us point;
the cutoffs moved by under 1% and stay within the row (``signoff sim signoff/mudif.toml cutoff``
at each corner, extracted). A settle of 33 us changed the ripple by under 0.002 dB from the
bound's point at ff_cold and ff_hot (scratch). The noise row reads 21.9 to 24.7 nA at the corners
where it holds and 27.6 nA at ss_hot, and the worst loop phase margin at ff_hot is 63.1 degrees,
as before (``noise`` and ``stab`` benches, extracted).

Common-mode loop out of headroom
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's first stage was a pfet pair on gates reset to ground into an nfet_01v8_lvt mirror at
L = 4 um. The mirror sat at 0.56 V and the pair's source at 0.71 V, so the pair ran in triode
(V_SD 0.18 V against V_dsat 0.20 V), the stage gained about 3, and int1's common mode settled
23 mV above its reset value with 20 uA (scratch ``ch``). The gates are now reset to ``vfgmp``,
about one pfet V_SG below vdd, and the tail runs from a low-density diode of its own, so the pair
keeps 0.2 V or more over V_dsat at every locked corner. With its crossing at 1.2 MHz the loop held
int1's node common mode within 2.7 mV of its reset value with 20 uA, and at 0.3 MHz (ripple attempt
3 below) within 9.2 mV, at ff_cold (``wake`` bench, extracted, five corners).

vbpi late at the clamp release
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

At the first wake the loop's output ``vbpi`` was still coming down from vdd when the clamps
opened (0.97 V at the release against 0.50 V dark), because the first stage charged its output and
the Miller capacitor from ground with 4 uA, about 400 ns at tt. int1's sources then carried almost
nothing, the node common mode fell by 97 mV and took 1 us to return (scratch ``ch``). The first
stage's outputs now wait at vdd asleep and come down through the mirror at wake, and while clamp
is high the second stage is held at its balance, which is the dark value. A switch that also tied
``vbpi`` to ``vfgmp`` in reset carried 1 uA of mismatch into that level and moved it by 4 to 7 mV
at the fall of fgrst (``wake`` bench, schematic, tt and ss_cold); it was removed.

Quarter-width mirror copies
~~~~~~~~~~~~~~~~~~~~~~~~~~~

The loop's tail was first a quarter-width copy (W = 0.75 um) of the bias unit, and it carried 18%
less than a quarter of the unit's current, so the held second stage and its diode disagreed and
1 uA flowed through the reset hold into ``vfgmp`` (scratch, the ``wake`` deck at tt with the
currents printed). The tail now copies the whole unit and halves it in a pfet mirror.

Boost diodes without feet
~~~~~~~~~~~~~~~~~~~~~~~~~

The first ``vfgmp`` level was a pfet diode with sixteen pfet boost diodes that had no foot switch,
so all seventeen shared one 8 uA sink awake and the level sat at 0.91 V against about 0.5 V
(scratch ``ch``). Each boost diode now has a pfet foot on ``clampb``, and the static diode a twin
foot that is always on; ``vbpi2`` has the same arrangement.

Common mode of the photocurrent in the signal
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With 20 uA the output devices of every pair carry I_B2 plus and minus 5 uA, so the two sides of a
pair differ in gm. The common mode of a single-ended photocurrent at int1 then reaches int2 and
int1 itself as a differential current, the CMFF copies cancelling only the mean of the two sides.
The first cut (output devices at 8 uA and gm/ID 8.1) gave 0.61 dB of ripple dark and 1.73 dB with
20 uA at tt and code 4, and 0.61 dB with 20 uA driven differentially (``cutoff`` bench, schematic,
and its deck rerun with the drive split between ``inp`` and ``inn``). Adding an ideal common-mode
conductance of 100 or 300 uS at int1's nodes in that deck cut the band-edge peak from 1.25 to 0.56
and 0.23 dB, which located the fault. The second build hid it behind int1's input pair, which took
the photocurrent's common mode and ran at 242 uS.

Ripple, three attempts on the third core (``cutoff`` bench, worst of 0 and 20 uA):

1. Output devices at 8 uA and gm/ID 8.1 (W = 3, L = 2.5 um), the first cut: 1.73 dB at tt with 20 uA
   and code 4 (schematic); 2.2 to 2.6 dB at tt, ss_cold and ff_cold with 20 uA (extracted).
2. Output devices at 12 uA in strong inversion (W = 3.2, L = 4 um), copies at 12 uA: 1.03 to 1.51 dB
   with 20 uA at four corners (extracted). At ss_hot the output devices of pair C and of int1's pair
   A then ran 19 to 30 mV into triode with 20 uA, and the cutoff fell to 4.39 MHz; ``vocm`` was moved
   from 0.4 vdd to half of vdd and ``vcm`` to 0.444 vdd, which gave them 15 mV, but the cutoff at
   ss_hot stayed at 4.39 MHz because the strong-inversion pair's loss outgrows its Q compensation
   at 85 C and code 6 (5.8 uS of loading on each side of node 1, schematic operating point). Making
   the bias core's devices match the output devices' density, to track their gm over temperature,
   moved it to 4.29 MHz, and a third Q unit left it at 4.39 MHz.
3. Output devices at gm/ID 6.5 (W = 3.2, L = 3 um) with the copies matched, int2's and int3's inputs
   at 5 uA, and int1's loop slowed from a 1.2 MHz to a 0.3 MHz crossing, because near its crossing
   the loop's admittance is inductive and cancelled most of the nodes' capacitive common-mode
   admittance between 1 and 3 MHz: 0.68 dB at ss_hot, 1.18 to 1.31 dB at tt, ss_cold and ff_hot,
   1.96 dB at ff_cold, each with 20 uA; 0.52 to 0.71 dB dark (extracted, held where the channel
   has settled, ``signoff run signoff/mudif.toml -j 8``).

The third is the design. The cutoff row holds at every corner (4.75 to 5.16 MHz), and the ripple
row stays in ``signoff/pending``. The arithmetic of what is left: the leak is the product of the
gm difference of an output pair at full scale and int1's common-mode voltage, and that voltage is
the common-mode current over about 70 uS of the pair's common-mode conductance and the nodes'
3.2 pF. Halving it needs about 200 uS more of common-mode conductance at node 1 (the ideal
conductance above), which an input pair would add as noise on node 1, or output devices at about
twice the current for the same gm, which the node window at 1.425 V and 85 C does not hold.

Noise, three attempts on the third core (``noise`` bench, worst of 0 and 20 uA):

1. The first cut: 25.3 nA dark and 25.5 nA with 20 uA at tt and code 4 (schematic). Shares at tt:
   output devices 35% thermal and 27% flicker, input pairs 16% and 7%, CMFF copies 7%, input sources
   5%, load 3%.
2. Output devices at 12 uA, W = 3.2, L = 4 um (13 um2 against flicker): 23.7 nA at tt, 20.5 to
   28.5 nA dark over the corners, 33.1 nA at ss_hot with 20 uA, where devices ran into triode
   (schematic, ``signoff sim ... cutoff noise wake stab --schematic -j 4``).
3. The design of ripple attempt 3: 23.6 nA at tt, 21.9 to 27.6 nA over the corners, ss_hot worst
   (extracted, settled). Shares at ss_hot: output devices 41% thermal and 23% flicker, input pairs
   15% and 4%, CMFF copies 9%, input sources 4%, load 3%.

At ss_hot the third gives 761 nA2 against the 625 nA2 of 25 nA. Of the 136 nA2 that are left, the
output devices' flicker (175 nA2) halves with twice their gate area, at the price of about 8% more
node capacitance and g_me, which takes back about 25 nA2 of thermal noise; k_o from 0.85 to 0.9
takes about 15 nA2 off their thermal part. That comes to about 25.5 nA, so node scaling at int2 and
int3 (a second core, drawn from its own table) is the lever that remains. The row stays in
``signoff/pending``.

Benches on the third core
~~~~~~~~~~~~~~~~~~~~~~~~~

Two benches stopped on the third core's first whole runs. The wake bench refused an extracted
dummy whose four terminals sit on pair C's rail ``vddc``, because the roles knew only vss and vdd
as a dummy's net; a dummy on any one rail is now a dummy (``tests/test_benches.py``). The cmrr
bench's offset estimate looked for the kit's mismatch coefficients in the fet parameter file of
the corner, which holds none, and all 16 samples failed in ``signoff run``; it now reads them from
the global model file that the corner's header includes, with the header's mismatch factor, and a
test feeds it a file without them, which must fail.

Trim string for the third core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

With the output devices at gm/ID 6.5 the search chose code 2 at tt and code 0 at ff_cold, at the
end of the range (``cutoff`` bench, extracted). The whole string was made one step longer, and tt
now chooses code 4, the slow corners code 6 and the fast corners code 1.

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

Third floorplan
~~~~~~~~~~~~~~~

The third core places each floating gate's devices on the inner edge of its own coupling array and
its reset switches on the outer edge, runs ``fgrst``, ``fgrstb`` and the levels on trunks around the
core and ``clamp`` and ``clampb`` in one channel in the middle, and reads every size, net and unit
count from ``ip/mudif_intcore.spice``. Its first version put the extracted cutoff 8.1% below the
schematic's at code 4 and tt; grouping the input array's columns cut the coupling between ``inp``
and ``inn`` from 32 to 7 fF, wider track spacing brought the gap to 5.5%, and every gate couples
at most 0.11 fF to the reset and clamp lines (``signoff extract``, ``cutoff`` bench at code 4).
When the CMFF copies were widened, the script stopped on its own check that a gate's leg would run
into its array, and the CMFF array got a third row until the copies came back to W = 5 um. Output
devices of W = 4.8 um, tried once, drew a short between ``vs`` and ``fgrst`` that the script's
checks did not catch and LVS did; that size was not kept. ``make parasitics`` records the gap of
the present core in ``doc/layout_parasitics.rst``.

Model
-----

The model bench holds each integrator block at the channel's operating point, and on the third
core int1's block includes its common-mode loop, because the loop sets int1's common-mode
admittance. Each block is a table measured over both halves of every port, the own node's and the
drains', differential and common mode. Each port's static bend is a polynomial of order 4 in its
node's and its drains' differential and common-mode voltages, fitted to a multi-tone sweep with
int1's loop cut and each core's CMFF sense node held, and the distortion is solved by harmonic
balance. Four faults were found on the way, each in a ``signoff sim ... model --corner tt`` run.

Static shapes from the turns of the sweep
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

The first quasi-static sweep took every sample of each pass, and the rising pass began exactly
at the turn where the capacitive current of the node had not yet built up. The mean of the two
passes then held a spike of about 0.9 uA at 0 V and the model's THD read -34 dB. The samples
within 50 ns after each turn were left out. The multi-tone sweep that replaced it keeps every term
up to third order on tones of its own.

Drains excited together
~~~~~~~~~~~~~~~~~~~~~~~

The first model took each drain's admittance from one AC run that moved every drain of every
integrator at once, and kept only the diagonal. A drain couples back through its C_gd onto the
output gate that all pairs of its integrator share, so the pairs' drains loaded one another, and
the DC transimpedance came out 1.3% low. Each pair name is now excited in a run of its own.

Differential fit of the third core
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

On the third core every node sits off balance at 10 uA, so a node's common mode turns into an 11
to 13 uS differential current, and the channel's AC run drives ``inp`` alone. A differential-only
fit of conductance and capacitance gave 4.548 MHz against the transistors' 4.816 MHz at tt (5.6%
low, schematic). The blocks are now tables over both halves of every port, and the model's cutoff
lies within 0.15% of the transistors' at every corner (``signoff run``, extracted).

Common mode at twice the tone
~~~~~~~~~~~~~~~~~~~~~~~~~~~~~

Without the CMFF mirror's own transfer in the model, the common mode at twice the tone came out 4
to 10 times low at every node, because the mirror cancels the even-order current only at low
frequency. The sense copies' current now passes through the mirror's measured transfer, and the
common mode at twice the tone agrees within 4%. The model still takes int1's common-mode loop as
linear: node 1's common mode at twice the tone is 6.3 mV on transistors against 4.4 mV in the
model, so its single-ended second harmonic reads about 2 dB high (``make thd`` records both in
``doc/model_records.rst``).

Planted circuit fault
~~~~~~~~~~~~~~~~~~~~~

``tests/faults/int3_capacitor_decimal.patch`` draws int3's integrating capacitors 316 um wide in
place of 31.6 um. In a ``signoff sim signoff/mudif.toml model --corner tt`` run on a patched copy
of the third core the model's cutoff fell to 1.028 MHz with the channel's at 1.029 MHz and code 7,
against 5.13 MHz at code 4 unpatched, and the sign-off run catches it by the cutoff row. Its
three-run trim search keeps that run short: the faults stage took 874 s in the last clean run,
and 422 s in the run before it, whose cores ran about twice as fast.
