..
   Made by tools/crossings/run.py (make crossings); do not edit by hand.

Crossings
=========

Each block's shortest bench was run once at each crossing below with
``signoff sim tools/corners.toml startup wake hold cutoff stab supply --corner NAME``, on the netlists that
signoff/mudif.toml lists (the extracted core, the other blocks as schematics). The verdicts are signoff's own lines against the specification's
limits, misses included. A row that the locked corners hold at tt alone reports a miss at a
crossing that is not a failure of the design (supply_current, function_typical). The supply
bench runs at code 4 whatever the corner, and at the forced codes the cutoff row is not
expected to hold.

ff, 85 C, 1.425 V, passives low
-------------------------------

Corner ``ff_hot_lowvdd``.

- startup: t_ns 21.59
- wake: code 1, settle_us 0.842, gate_error_input_mv 0.0003227, gate_error_output_mv 0.004249, gate_error_cmff_mv 0.01283, vcm_error_mv 0.605, least_copy_ua 2.899, vds_margin_mv 14.56, output_mv 163.2
- hold: code 1, droop_mv 0.3178, node_drift_mv 0.3195
- cutoff: code 1, f3db_mhz 4.679, ripple_db 0.7202, untrimmed_mhz 5.853
- stab: code 1, pm_deg 62.13, vcm_load_step_mv 0.403
- supply: idd_ua 744.7, ipd_ua 0.2486

Rows:

- wake: met on the schematic, 0.842035 us (at most 2.5) at ff_hot_lowvdd
- cutoff: met on the schematic, 4.6794 MHz (at least 4.4, at most 5.6) at ff_hot_lowvdd
- ripple: met on the schematic, 0.7202 dB (at most 1) at ff_hot_lowvdd
- hold: met on the schematic, 0.31776 mV (at most 5) at ff_hot_lowvdd
- supply_current: missed on the schematic, 744.7204 uA (at most 530) at ff_hot_lowvdd
- powerdown_current: met on the schematic, 0.2486238 uA (at most 2) at ff_hot_lowvdd
- stability: met on the schematic, 62.134 deg (at least 60) at ff_hot_lowvdd
- startup: met on the schematic, 21.59 ns (at most 250) at ff_hot_lowvdd

ss, -20 C, 1.425 V, passives low
--------------------------------

Corner ``ss_cold_passives_low``.

- startup: t_ns 33.62
- wake: code 2, settle_us 0.8394, gate_error_input_mv 0.03349, gate_error_output_mv 0.02535, gate_error_cmff_mv 0.04164, vcm_error_mv 2.373, least_copy_ua 2.709, vds_margin_mv 181.4, output_mv 158.8
- hold: code 2, droop_mv 0.1182, node_drift_mv 0.1104
- cutoff: code 2, f3db_mhz 4.809, ripple_db 0.8576, untrimmed_mhz 6.013
- stab: code 2, pm_deg 70.09, vcm_load_step_mv 0.291
- supply: idd_ua 552.3, ipd_ua 0.0003357

Rows:

- wake: met on the schematic, 0.839438 us (at most 2.5) at ss_cold_passives_low
- cutoff: met on the schematic, 4.8094 MHz (at least 4.4, at most 5.6) at ss_cold_passives_low
- ripple: met on the schematic, 0.8576 dB (at most 1) at ss_cold_passives_low
- hold: met on the schematic, 0.11821 mV (at most 5) at ss_cold_passives_low
- supply_current: missed on the schematic, 552.2707 uA (at most 530) at ss_cold_passives_low
- powerdown_current: met on the schematic, 0.0003356509 uA (at most 2) at ss_cold_passives_low
- stability: met on the schematic, 70.088 deg (at least 60) at ss_cold_passives_low
- startup: met on the schematic, 33.625 ns (at most 250) at ss_cold_passives_low

ff, 85 C, 1.575 V, passives high
--------------------------------

Corner ``ff_hot_passives_high``.

- startup: t_ns 16.02
- wake: code 5, settle_us 0.8449, gate_error_input_mv 3.551e-05, gate_error_output_mv 0.001775, gate_error_cmff_mv 0.007161, vcm_error_mv 0.8222, least_copy_ua 5.281, vds_margin_mv 96.8, output_mv 219.6
- hold: code 5, droop_mv 0.1553, node_drift_mv 0.1258
- cutoff: code 5, f3db_mhz 4.638, ripple_db 0.6751, untrimmed_mhz 4.426
- stab: code 5, pm_deg 73.44, vcm_load_step_mv 0.288
- supply: idd_ua 491.7, ipd_ua 0.2553

Rows:

- wake: met on the schematic, 0.844889 us (at most 2.5) at ff_hot_passives_high
- cutoff: met on the schematic, 4.6375 MHz (at least 4.4, at most 5.6) at ff_hot_passives_high
- ripple: met on the schematic, 0.6751 dB (at most 1) at ff_hot_passives_high
- hold: met on the schematic, 0.155342 mV (at most 5) at ff_hot_passives_high
- supply_current: met on the schematic, 491.7444 uA (at most 530) at ff_hot_passives_high
- powerdown_current: met on the schematic, 0.2553457 uA (at most 2) at ff_hot_passives_high
- stability: met on the schematic, 73.437 deg (at least 60) at ff_hot_passives_high
- startup: met on the schematic, 16.021 ns (at most 250) at ff_hot_passives_high

sf, 27 C, 1.5 V
---------------

Corner ``sf``.

- startup: t_ns 23.61
- wake: code 4, settle_us 0.8324, gate_error_input_mv 5.055e-05, gate_error_output_mv 0.00151, gate_error_cmff_mv 0.002992, vcm_error_mv 0.2385, least_copy_ua 4.411, vds_margin_mv 157.7, output_mv 190
- hold: code 4, droop_mv 0.09138, node_drift_mv 0.09947
- cutoff: code 4, f3db_mhz 5.129, ripple_db 0.6457, untrimmed_mhz 5.091
- stab: code 4, pm_deg 73.58, vcm_load_step_mv 0.26
- supply: idd_ua 504.2, ipd_ua 0.000412

Rows:

- wake: met on the schematic, 0.832354 us (at most 2.5) at sf
- cutoff: met on the schematic, 5.1292 MHz (at least 4.4, at most 5.6) at sf
- ripple: met on the schematic, 0.6457 dB (at most 1) at sf
- hold: met on the schematic, 0.0913805 mV (at most 5) at sf
- supply_current: met on the schematic, 504.2391 uA (at most 530) at sf
- powerdown_current: met on the schematic, 0.0004119589 uA (at most 2) at sf
- stability: met on the schematic, 73.576 deg (at least 60) at sf
- startup: met on the schematic, 23.61 ns (at most 250) at sf

fs, 27 C, 1.5 V
---------------

Corner ``fs``.

- startup: t_ns 21.18
- wake: code 3, settle_us 0.8586, gate_error_input_mv 0.001507, gate_error_output_mv 0.02701, gate_error_cmff_mv 0.06479, vcm_error_mv 1.049, least_copy_ua 3.097, vds_margin_mv 134.9, output_mv 190.9
- hold: code 3, droop_mv 0.1001, node_drift_mv 0.06172
- cutoff: code 3, f3db_mhz 4.639, ripple_db 0.6795, untrimmed_mhz 5.2
- stab: code 3, pm_deg 71.18, vcm_load_step_mv 0.369
- supply: idd_ua 526.2, ipd_ua 0.0453

Rows:

- wake: met on the schematic, 0.858638 us (at most 2.5) at fs
- cutoff: met on the schematic, 4.6395 MHz (at least 4.4, at most 5.6) at fs
- ripple: met on the schematic, 0.6795 dB (at most 1) at fs
- hold: met on the schematic, 0.10013 mV (at most 5) at fs
- supply_current: met on the schematic, 526.1558 uA (at most 530) at fs
- powerdown_current: met on the schematic, 0.04530189 uA (at most 2) at fs
- stability: met on the schematic, 71.181 deg (at least 60) at fs
- startup: met on the schematic, 21.179 ns (at most 250) at fs

tt, 27 C, 1.5 V, code 0 forced, 20 uA
-------------------------------------

Corner ``tt_code0``.

- startup: t_ns 22.14
- wake: code 0, settle_us 1.005, gate_error_input_mv 0.007094, gate_error_output_mv 0.03021, gate_error_cmff_mv 0.05032, vcm_error_mv 2.25, least_copy_ua 0.2704, vds_margin_mv 23.05, output_mv 194.6
- hold: code 0, droop_mv 0.09468, node_drift_mv 0.04603
- cutoff: code 0, f3db_mhz 3.542, ripple_db 1.065, untrimmed_mhz 5.149
- stab: code 0, pm_deg 66.08, vcm_load_step_mv 0.486
- supply: idd_ua 515.8, ipd_ua 0.001219

Rows:

- wake: met on the schematic, 1.00493 us (at most 2.5) at tt_code0
- cutoff: missed on the schematic, 3.5417 MHz (at least 4.4, at most 5.6) at tt_code0
- ripple: missed on the schematic, 1.0647 dB (at most 1) at tt_code0
- hold: met on the schematic, 0.0946805 mV (at most 5) at tt_code0
- supply_current: met on the schematic, 515.8357 uA (at most 530) at tt_code0
- powerdown_current: met on the schematic, 0.001219221 uA (at most 2) at tt_code0
- stability: met on the schematic, 66.075 deg (at least 60) at tt_code0
- startup: met on the schematic, 22.139 ns (at most 250) at tt_code0

tt, 27 C, 1.5 V, code 7 forced, 20 uA
-------------------------------------

Corner ``tt_code7``.

- startup: t_ns 22.14
- wake: code 7, settle_us 0.7283, gate_error_input_mv 2.117e-05, gate_error_output_mv 0.00456, gate_error_cmff_mv 0.006605, vcm_error_mv 0.4839, least_copy_ua 10.85, vds_margin_mv 102.3, output_mv 175.1
- hold: code 7, droop_mv 0.09802, node_drift_mv 0.111
- cutoff: code 7, f3db_mhz 6.526, ripple_db 0.875, untrimmed_mhz 5.149
- stab: code 7, pm_deg 77.74, vcm_load_step_mv 0.162
- supply: idd_ua 515.8, ipd_ua 0.001219

Rows:

- wake: met on the schematic, 0.728304 us (at most 2.5) at tt_code7
- cutoff: missed on the schematic, 6.5261 MHz (at least 4.4, at most 5.6) at tt_code7
- ripple: met on the schematic, 0.875 dB (at most 1) at tt_code7
- hold: met on the schematic, 0.0980214 mV (at most 5) at tt_code7
- supply_current: met on the schematic, 515.8357 uA (at most 530) at tt_code7
- powerdown_current: met on the schematic, 0.001219221 uA (at most 2) at tt_code7
- stability: met on the schematic, 77.744 deg (at least 60) at tt_code7
- startup: met on the schematic, 22.139 ns (at most 250) at tt_code7
