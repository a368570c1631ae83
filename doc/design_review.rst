Design review
=============

The plan was read against the specification by reviewers who had no part in it, and again
later for the cases listed under R13 to R16. Each finding below names the case that failed, how
serious it is, the fix that the design now carries, and the run or test that covers it. A finding
marked *open* has no covering run yet, and stands in ``signoff/pending``.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - R1
     - Noise of int2 and int3 reaches the output weighted by 2.16 and 1.10 in power, so 12 nA a node
       gives about 29 nA at 27 C against 25 nA.
     - high
     - 8 nA a node, at most 550 uS of gm on a node side, pfet sources at gm/ID 4, signal coupling
       of 0.7 or more.
     - ``noise`` row at every corner; the bench prints each block's share.
   * - R2
     - At ss_cold the bias start-up and the slewing of 7.5 pF of gates from one replica outlast the
       320 ns of reset, so the gates are sampled low and the nodes rail.
     - high
     - Bias to 95% in 100 ns, boosted level drive while ``fgrst`` is high, 16 cycles kept.
     - ``startup`` row; ``wake`` row at ss_cold; the wake bench prints the level errors at the
       fall of ``fgrst``.
   * - R3
     - During reset ``vcm`` takes the imbalance of every source and sink on the clamped nodes, up
       to 324 uA if ``vbp`` rises first.
     - high
     - Replicas fed from the mirror of the sources, at the devices' drain voltage; ``vcm`` a
       two-sided buffer within 10 mV at 60 uA.
     - ``wake`` row at every corner; the wake bench prints the ``vcm`` excursion.
   * - R4
     - Linear 8% trim steps from code 4 reach only 1.26, and keeping a bracketing code errs by a
       whole step (4.24 MHz at ff_hot).
     - high
     - Geometric 7.9% steps from 0.75 to 1.28; the search keeps the nearer bracketing code.
     - ``cutoff`` row; the bench prints the untrimmed cutoff and the code.
   * - R5
     - A fixed Q-compensation ratio against node loading that moves 30% over corners leaves 6.5% of
       residual loss and 1.0 dB of ripple.
     - medium
     - Node loading under 2 uS a side (L of 2 um or more on every drain at a node), compensation
       units of 1% of the gate.
     - ``ripple`` row; the stab bench prints the net node conductance.
   * - R6
     - At 20 uA int1 takes 10 uA of common mode, and with a common-mode gain near 0.5 the CMFF
       copies cut off at ff_hot and the lowest code.
     - medium
     - int1 common-mode gain at most 0.3; every copy keeps 2 uA.
     - ``wake`` row; the wake bench prints the least copy current.
   * - R7
     - A plain nfet_01v8 reset switch passing 0.65 V at 1.425 V, ss, -20 C barely settles 0.5 pF
       in 250 ns.
     - medium
     - nfet_01v8_lvt reset and clamp switches, with transmission gates for ``vfgm``.
     - ``wake`` row at ss_cold; ``hold`` row at ff_hot.
   * - R8
     - ``ready`` falls with the raw enable, so a glitch shorter than a clock clears it for the
       whole burst.
     - medium
     - ``ready`` is cleared by the synchronised enable only.
     - ``logic_bench`` row: the cases ``short_glitch`` and ``clock_glitch`` of ``tb/mudif_seq_tb.sv``,
       and the planted fault ``seq_ready_raw_enable``, which that bench catches.
   * - R9
     - A 1 GH holder on a 0.5 pF gate resonates at 7 Hz, so a loop-gain sweep from 1 Hz finds a
       false crossing.
     - medium
     - Holder of 1e12 H, every small-signal sweep from 1 kHz.
     - ``stability`` row; the phase-margin tests in ``tests/test_measure.py``.
   * - R10
     - The first signal-flow figure sent pairs to the wrong integrators, and a crossed pair read the
       wrong way makes int1 and int3 positive feedback.
     - low
     - A connection table with every pair's destination and crossing.
     - ``function`` and ``cutoff`` rows; the wake bench prints the output polarity
       (``output_mv``).
   * - R11
     - int1 had 0.67 pF left after the photodiode while its own devices take about 0.77 pF.
     - low
     - int1 is sized first and sets g_me for all three.
     - ``cutoff`` row near code 4 at typical.
   * - R12
     - A sinking photocurrent cuts off an int1 output device at 14 uA.
     - low
     - The photocurrent flows into ``inp``, 0 to 20 uA.
     - ``func`` and ``wake`` benches.
   * - R13
     - 20 uA into ``inp`` raises int1's input-pair current and so its g_me, which moves the cutoff
       up about 5%, while a dark AC run passes the row.
     - high
     - The cutoff bench chooses the code at 10 uA and judges cutoff and ripple at 0 and 20 uA,
       printing the worst.
     - ``cutoff`` row (``f3db_0ua_mhz``, ``f3db_20ua_mhz``).
   * - R14
     - New trim pins act on the sources at once, but the gates keep the old code's charge, so a
       calibration made while awake lands a code off at the next wake.
     - medium
     - The sequencer latches ``trim[2:0]`` only while ``bias_en`` is low; a new code takes effect
       at the next wake.
     - ``logic_bench`` row: the case ``trim_awake`` of ``tb/mudif_seq_tb.sv``.
   * - R15
     - A leaking gate pulls its node along through the input pair's feedback, so probing gate
       voltages reads almost no droop while charge is lost.
     - medium
     - ``droop_mv`` is the charge through each reset switch over 100 us over that gate's total
       capacitance, worst gate; the node drift is printed too.
     - ``hold`` row.
   * - R16
     - The ``vcm`` buffer is a feedback amplifier whose stability no bench shows, and ringing at the
       fall of ``fgrst`` stores wrong charge.
     - medium
     - The buffer senses ``vcm`` on its own port, ``vcmsense``, so its loop can be cut. Its margin
       is measured in reset with the clamps closed, sourcing and sinking 60 uA, and awake with the
       clamps open, and ``pm_deg`` is the worst of every loop.
     - ``stability`` row (``pm_vcm_source_deg``, ``pm_vcm_sink_deg``, ``pm_vcm_awake_deg``); the
       stab bench also prints ``vcm_load_step_mv``.

Second review
-------------

The first build was then read as a whole, with its waveforms, its trim searches and runs at
crossings and sequences that the locked corners do not cover, and the revised plan was read once
more by a reviewer who had no part in it. Its findings are numbered 13 to 26, apart from the cases
R13 to R16 above. Each covering run below is on the extracted core with the other blocks as
schematics, from the last whole ``signoff run signoff/mudif.toml`` unless the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 13
     - The cutoff search settled its gates at the corner but ran its AC at 27 C and 1.5 V, so it
       read 2.94 MHz at ss_cold and chose code 5 at ff, -20 C, 1.575 V where code 0 was right.
     - high
     - Every small-signal run settles its gates at its own temperature and supply.
     - ``cutoff`` row at ss_hot and ff_cold (4.51 and 5.32 MHz); the test that each search deck
       pair carries 27 C and 1.5 V and each corner pair the corner's own conditions.
   * - 14
     - Minimum nfet_01v8_lvt reset switches left the output gates 26 to 38 mV below their level at
       ss_cold, and the vfgo boost node sat at 1.14 V.
     - high
     - Transmission-gate resets with each pfet's well on its level; boosts are replicas on the
       level node itself; the gates are judged on their own voltage.
     - ``wake`` bench, worst gate error by class, at most 0.38 mV at every locked corner.
   * - 15
     - At ff, 85 C, 1.425 V the vcm amplifier's tail ran out of headroom and vcm sat at 0.31 V in
       reset.
     - high
     - A wide low-density pfet pair with its own tail diode, and a reset sink at the mirror's density.
     - ``doc/crossings.rst``, ff, 85 C, 1.425 V: vcm within 0.61 mV, ripple 0.72 dB; ``stab``
       bench's load step, at most 0.36 mV.
   * - 16
     - Noise 38.4 nA at tt and 46.0 nA at ff_hot against 25 nA.
     - high
     - One CMFF gate, larger copies, k_o 0.85, less core capacitance on each node; three
       recorded attempts (``doc/design_notes.rst``).
     - open: ``noise`` row, 28.5 to 39.7 nA, in ``signoff/pending`` with its analysis.
   * - 17
     - The trim range was used end to end at 27 C, and a fixed code drifted by -11.5% to 85 C at ss.
     - medium
     - ss_hot and ff_cold locked; a 7.9% step centred on the measured spread, codes 1 to 6.
     - ``cutoff`` row at five corners; ``doc/trim_table.rst``. Half a step and the worst drift come
       to 9.9% against the plan's 9%, listed in ``signoff/pending``.
   * - 18
     - vcm overshot by 230 to 270 mV after bias_en and moved by up to 270 mV over the last 200 ns of
       reset.
     - medium
     - The buffer of finding 15.
     - ``wake`` bench, ``vcm_error_mv`` over the last 100 ns, at most 2.8 mV at every locked corner.
   * - 19
     - The hold bench counted only each switch's channel current and read 3e-10 mV.
     - medium
     - Channel, junction, GIDL and gate currents at whichever end of each switch holds the gate,
       with gmin stated in the deck.
     - ``hold`` row at five corners (at most 0.22 mV) and in ``signoff/mudif_intcore.toml``; the
       known-answer tests of the drain and source formulas.
   * - 20
     - The CMFF mirror sat on two floating gates, reset separately, so their errors reached the
       outputs as a differential offset.
     - low
     - One floating gate for the whole mirror.
     - ``cmrr`` bench, ``offset_na`` over 16 samples; LVS of the drawn core.
   * - 21
     - The DC transimpedance moved from 168 to 240 mV for 20 uA over the healthy crossings.
     - low
     - Given per corner and code in the datasheet, and covered by the model.
     - ``model`` bench, ``channel_dc_kohm`` and the model's ``dc_kohm`` at every corner (8.2 to
       10.7 kOhm), tabled in ``doc/datasheet.rst``.
   * - 22
     - ready rises with the clamp release, 0.43 to 0.61 us before the output is within 1%.
     - low
     - The datasheet defines ready as the clamp release and gives the settling after it.
     - ``doc/datasheet.rst``, from the ``wake`` bench's ``ready_us`` (0.41 us) and ``settle_us``
       (0.83 to 0.86 us).
   * - 23
     - Terminating int1 by its input pair's imbalance raises its gm by a third at 20 uA, turns common
       mode into loss, and worsens ripple and noise.
     - high
     - Dropped; int1 keeps pair B on its own output gate.
     - ``noise`` and ``ripple`` rows at 0 and 20 uA.
   * - 24
     - One CMFF gate with copies at four times an output device's area needs about 20 pC at ss_cold,
       longer than the reset window from the first build's boost.
     - medium
     - Copies of 20 um2; thirty boost replicas on vfgm; wider reset pairs on the CMFF gate.
     - ``wake`` bench, CMFF gate error at most 0.38 mV; vfgm is 1.13 mV from its final value at
       ss_cold, listed in ``signoff/pending``.
   * - 25
     - Only cutoff and noise ran trimmed, so the other benches showed 4 to 5 uA of copy current where
       the trimmed product had 1.3 to 2.3 uA.
     - medium
     - wake, func, stab and hold run at their own short search's code and print the copy floor and
       the tightest V_DS margin; crossings at codes 0 and 7.
     - ``wake`` bench, 1.39 uA at ff_cold and 3.0 uA or more elsewhere, listed in
       ``signoff/pending``; ``doc/crossings.rst``.
   * - 26
     - A second coupling ratio for some integrators cannot come from one drawn core.
     - medium
     - One core with one ratio.
     - LVS of the one drawn core in ``signoff/mudif_intcore.toml``, used by all three integrators.

Third review
------------

The drawn and extracted second build was read as a whole, with its noise shares by role and node,
its ripple curves at ss_hot and ff_cold, transistor distortion transients and held-out cases, and
the revised plan, which describes the third core, was read once more by a reviewer who had no part
in it. Its findings are numbered 27 to 38. Each covering run below is on the extracted third core
with the other blocks as schematics, from the last whole ``signoff run signoff/mudif.toml`` unless
the row names another.

.. list-table::
   :header-rows: 1
   :widths: 4 40 8 28 20

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 27
     - Noise 33.2 nA at tt and 39.7 nA at ss_hot after three attempts on the second core; the
       photocurrent's common mode landed in int1's input pair, and every output branch carried three
       noisy devices.
     - high
     - Third core: pfet CMFF copies as the drains' only sources, int1's common mode held by its own
       loop, input pairs in strong inversion; three recorded attempts on it.
     - ``noise`` row at five corners with each role's share; three attempts in
       ``doc/design_notes.rst``; the row stands in ``signoff/pending``.
   * - 28
     - Ripple 1.02 dB at ss_hot with 20 uA; the loss moved 2.6 times between ff_cold and ss_hot, the
       weak-inversion pair's gm 1.26 times.
     - high
     - A small net loss at every corner's code, set by the Q units, with int1's pair current held by
       the loop.
     - ``ripple`` row at five corners, 0 and 20 uA; the stab bench prints each integrator's net
       conductance (``gnet_int1_us`` to ``gnet_int3_us``). The row stands in ``signoff/pending``
       for the common mode of the photocurrent, which the third core let into the signal
       (``doc/design_notes.rst``).
   * - 29
     - The extracted second core needed three trim codes more than its schematic.
     - medium
     - Each gate's devices beside its own array, short node runs, gates kept off the reset and clamp
       lines; the extracted cutoff within 8% of the schematic's at one code.
     - ``make parasitics`` (``doc/layout_parasitics.rst``).
   * - 30
     - The planted-fault stage took as long as every row together, because the model-moving fault
       reran a walking trim search at five corners.
     - medium
     - A trim search of at most three AC runs in every bench, the search's own run reused for the
       untrimmed cutoff at tt.
     - The ``faults`` stage of ``signoff run``; the README gives the last clean run's time.
   * - 31
     - The model read -52.5 dB of THD where the transistors gave -48.4 dB, and -43.7 dB single-ended.
     - medium
     - Bends over each port's node and drains, differential and common mode, and the CMFF mirror's
       own transfer.
     - ``make thd`` against ``make model-records`` (``doc/model_records.rst``).
   * - 32
     - The -3 dB point read 0.14% low, and the short search took its step from the trim table.
     - low
     - A cubic through the four points around the crossing; the step taken from the search's runs.
     - ``tests/test_measure.py`` (known third-order response) and the trim-search tests in
       ``tests/test_benches.py``.
   * - 33
     - The dark offset reached 1.7 uA at the input on held-out seeds, with no figure bounding it.
     - medium
     - Plan budget of 1 uA, worst of 16 seeds at tt, and its main contributor named.
     - ``cmrr`` bench prints each sample's offset and each role's estimated share
       (``offset_sigma_*_na``); ``doc/datasheet.rst``.
   * - 34
     - At the clamp release with 20 uA the loop had seen only the clamped nodes, so int1's common
       mode could peak by 70 to 111 mV.
     - medium
     - The loop held at its dark balance while clamp is high; int1's common mode and the tightest
       V_DS margin judged over the first 500 ns after the release and settled.
     - ``wake`` bench (``cm1_error_mv``, ``cm1_peak_mv``, ``vds_margin_release_mv``) at five corners.
   * - 35
     - I_B1 follows the code and the photocurrent's common mode does not, so at ff_cold's code 1 a
       13 uA design leaves int1's sources 0.5 uA.
     - high
     - I_B1 of 18 uA at code 4 in int1; int2 and int3 on their own lines at 5 uA.
     - ``wake`` bench (``least_source_ua``, ``least_source_release_ua``) at five corners.
   * - 36
     - The noise estimate at ss_hot needed node scaling that the node window at 1.425 V cannot give.
     - high
     - ss_hot named as the deciding corner; the next levers listed.
     - ``noise`` row at ss_hot; the arithmetic in ``doc/design_notes.rst``.
   * - 37
     - A strong-inversion pair's gm tracks the loss less than the weak-inversion pair's did.
     - medium
     - Ripple held by a small loss rather than by tracking.
     - ``stab`` bench's net conductance; ``ripple`` row.
   * - 38
     - Asleep every floating gate sat at ground, which turns a pfet mirror fully on.
     - low
     - The pfet mirror's gate held at vdd through its reset pair asleep (``vfgmp`` at vdd).
     - ``powerdown_current`` row at five corners.
   * - 39
     - Held points were taken 3 us into the wake, while int1's common mode still moved.
     - high
     - Settle runs on until every gate and loop node moves under 0.1 mV/us.
     - Every held-point bench; the 3 us settle test at ff_cold.
   * - 40
     - The datasheet gave the supply current awake and asleep only; the 16 reset cycles draw about
       three times the awake current.
     - medium
     - The mean over the reset cycles tabled at each corner.
     - ``wake`` bench (``reset_supply_ua``) at five corners; ``doc/datasheet.rst``.
