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

- startup: t_ns 21.45
- wake: code 1, settle_us 1.66, gate_error_input_mv 0.003166, gate_error_output_mv 0.009754, gate_error_cmff_mv 0.002222, level_error_fgmp_mv 0.09085, vcm_error_mv 0.9165, least_copy_ua 6.918, least_source_ua 5.696, cm1_error_mv 7.21, cm1_peak_mv 108.1, vds_margin_mv 143, vds_margin_release_mv 10.43, output_mv 169.7
- hold: code 1, droop_mv 0.2191, node_drift_mv -18.66
- cutoff: code 1, f3db_mhz 4.688, ripple_db 1.28, untrimmed_mhz 6.084
- stab: code 1, pm_deg 63.54, vcm_load_step_mv 0.428, gnet_int1_us -0.2501, gnet_int2_us -0.3278, gnet_int3_us -0.3345
- supply: idd_ua 473.6, ipd_ua 0.174

Rows:

- wake: met on the schematic, 1.65956 us (at most 2.5) at ff_hot_lowvdd
- cutoff: met on the schematic, 4.688 MHz (at least 4.4, at most 5.6) at ff_hot_lowvdd
- ripple: missed on the schematic, 1.2798 dB (at most 1) at ff_hot_lowvdd
- hold: met on the schematic, 0.219147 mV (at most 5) at ff_hot_lowvdd
- supply_current: met on the schematic, 473.6152 uA (at most 530) at ff_hot_lowvdd
- powerdown_current: met on the schematic, 0.1739936 uA (at most 2) at ff_hot_lowvdd
- stability: met on the schematic, 63.54 deg (at least 60) at ff_hot_lowvdd
- startup: met on the schematic, 21.45 ns (at most 250) at ff_hot_lowvdd

ss, -20 C, 1.425 V, passives low
--------------------------------

Corner ``ss_cold_passives_low``.

- startup: t_ns 33.58
- wake: code 2, settle_us 0.92, gate_error_input_mv 0.06005, gate_error_output_mv 0.03231, gate_error_cmff_mv 0.02125, level_error_fgmp_mv 0.1933, vcm_error_mv 0.6007, least_copy_ua 5.6, least_source_ua 3.857, cm1_error_mv 2.719, cm1_peak_mv 35.94, vds_margin_mv 231.7, vds_margin_release_mv 213.4, output_mv 161.6
- hold: code 2, droop_mv 0.3161, node_drift_mv 4.832
- cutoff: code 2, f3db_mhz 5.223, ripple_db 1.703, untrimmed_mhz 6.384
- stab: code 2, pm_deg 71.92, vcm_load_step_mv 0.356, gnet_int1_us -0.6873, gnet_int2_us -0.3566, gnet_int3_us -0.3733
- supply: idd_ua 333.7, ipd_ua 0.0003028

Rows:

- wake: met on the schematic, 0.919971 us (at most 2.5) at ss_cold_passives_low
- cutoff: met on the schematic, 5.2228 MHz (at least 4.4, at most 5.6) at ss_cold_passives_low
- ripple: missed on the schematic, 1.7026 dB (at most 1) at ss_cold_passives_low
- hold: met on the schematic, 0.316123 mV (at most 5) at ss_cold_passives_low
- supply_current: met on the schematic, 333.6777 uA (at most 530) at ss_cold_passives_low
- powerdown_current: met on the schematic, 0.0003028258 uA (at most 2) at ss_cold_passives_low
- stability: met on the schematic, 71.922 deg (at least 60) at ss_cold_passives_low
- startup: met on the schematic, 33.578 ns (at most 250) at ss_cold_passives_low

ff, 85 C, 1.575 V, passives high
--------------------------------

Corner ``ff_hot_passives_high``.

- startup: t_ns 15.93
- wake: code 6, settle_us 1.194, gate_error_input_mv 0.00273, gate_error_output_mv 0.006376, gate_error_cmff_mv 0.0008338, level_error_fgmp_mv 0.0585, vcm_error_mv 1.045, least_copy_ua 11.16, least_source_ua 13.94, cm1_error_mv 1.821, cm1_peak_mv 81.44, vds_margin_mv 201.6, vds_margin_release_mv 65.64, output_mv 223.5
- hold: code 6, droop_mv 0.1599, node_drift_mv -8.797
- cutoff: code 6, f3db_mhz 5.037, ripple_db 0.7462, untrimmed_mhz 4.264
- stab: code 6, pm_deg 77.62, vcm_load_step_mv 0.27, gnet_int1_us -0.1407, gnet_int2_us -0.5439, gnet_int3_us -0.5478
- supply: idd_ua 304.1, ipd_ua 0.1791

Rows:

- wake: met on the schematic, 1.194 us (at most 2.5) at ff_hot_passives_high
- cutoff: met on the schematic, 5.0367 MHz (at least 4.4, at most 5.6) at ff_hot_passives_high
- ripple: met on the schematic, 0.7462 dB (at most 1) at ff_hot_passives_high
- hold: met on the schematic, 0.159898 mV (at most 5) at ff_hot_passives_high
- supply_current: met on the schematic, 304.1211 uA (at most 530) at ff_hot_passives_high
- powerdown_current: met on the schematic, 0.1791217 uA (at most 2) at ff_hot_passives_high
- stability: met on the schematic, 77.618 deg (at least 60) at ff_hot_passives_high
- startup: met on the schematic, 15.929 ns (at most 250) at ff_hot_passives_high

sf, 27 C, 1.5 V
---------------

Corner ``sf``.

- startup: t_ns 23.55
- wake: code 3, settle_us 0.9863, gate_error_input_mv 0.005262, gate_error_output_mv 0.006693, gate_error_cmff_mv 0.00469, level_error_fgmp_mv 0.06238, vcm_error_mv 1.629, least_copy_ua 6.802, least_source_ua 4.435, cm1_error_mv 3.344, cm1_peak_mv 66.45, vds_margin_mv 246.2, vds_margin_release_mv 188.4, output_mv 195.1
- hold: code 3, droop_mv 0.2663, node_drift_mv -4.275
- cutoff: code 3, f3db_mhz 4.748, ripple_db 1.591, untrimmed_mhz 5.253
- stab: code 3, pm_deg 73.02, vcm_load_step_mv 0.367, gnet_int1_us -0.6976, gnet_int2_us -0.442, gnet_int3_us -0.4476
- supply: idd_ua 312.1, ipd_ua 0.0003894

Rows:

- wake: met on the schematic, 0.986256 us (at most 2.5) at sf
- cutoff: met on the schematic, 4.7477 MHz (at least 4.4, at most 5.6) at sf
- ripple: missed on the schematic, 1.5906 dB (at most 1) at sf
- hold: met on the schematic, 0.266349 mV (at most 5) at sf
- supply_current: met on the schematic, 312.1426 uA (at most 530) at sf
- powerdown_current: met on the schematic, 0.0003894173 uA (at most 2) at sf
- stability: met on the schematic, 73.016 deg (at least 60) at sf
- startup: met on the schematic, 23.552 ns (at most 250) at sf

fs, 27 C, 1.5 V
---------------

Corner ``fs``.

- startup: t_ns 21.11
- wake: code 4, settle_us 0.9761, gate_error_input_mv 0.003288, gate_error_output_mv 0.007965, gate_error_cmff_mv 0.008214, level_error_fgmp_mv 0.1107, vcm_error_mv 1.099, least_copy_ua 7.146, least_source_ua 8.969, cm1_error_mv 2.902, cm1_peak_mv 72.2, vds_margin_mv 212.5, vds_margin_release_mv 133.2, output_mv 193.1
- hold: code 4, droop_mv 0.1172, node_drift_mv -7.3
- cutoff: code 4, f3db_mhz 5.071, ripple_db 1.024, untrimmed_mhz 5.067
- stab: code 4, pm_deg 73.71, vcm_load_step_mv 0.318, gnet_int1_us -0.548, gnet_int2_us -0.4272, gnet_int3_us -0.4444
- supply: idd_ua 311.8, ipd_ua 0.03205

Rows:

- wake: met on the schematic, 0.976097 us (at most 2.5) at fs
- cutoff: met on the schematic, 5.0705 MHz (at least 4.4, at most 5.6) at fs
- ripple: missed on the schematic, 1.0244 dB (at most 1) at fs
- hold: met on the schematic, 0.117179 mV (at most 5) at fs
- supply_current: met on the schematic, 311.8341 uA (at most 530) at fs
- powerdown_current: met on the schematic, 0.03205061 uA (at most 2) at fs
- stability: met on the schematic, 73.713 deg (at least 60) at fs
- startup: met on the schematic, 21.107 ns (at most 250) at fs

tt, 27 C, 1.5 V, code 0 forced, 20 uA
-------------------------------------

Corner ``tt_code0``.

- startup: t_ns 22.08
- wake: code 0, settle_us 1.427, gate_error_input_mv 0.07273, gate_error_output_mv 0.09731, gate_error_cmff_mv 0.1731, level_error_fgmp_mv 1.264, vcm_error_mv 4.67, least_copy_ua 4.743, least_source_ua 1.308, cm1_error_mv 26.32, cm1_peak_mv 127.8, vds_margin_mv 181.1, vds_margin_release_mv 58.43, output_mv 194.9
- hold: code 0, droop_mv 0.09922, node_drift_mv -28.05
- cutoff: code 0, f3db_mhz 3.5, ripple_db 2.205, untrimmed_mhz 5.161
- stab: code 0, pm_deg 66.39, vcm_load_step_mv 0.578, gnet_int1_us -0.7093, gnet_int2_us -0.2838, gnet_int3_us -0.3012
- supply: idd_ua 311.5, ipd_ua 0.0009395

Rows:

- wake: met on the schematic, 1.4265 us (at most 2.5) at tt_code0
- cutoff: missed on the schematic, 3.5003 MHz (at least 4.4, at most 5.6) at tt_code0
- ripple: missed on the schematic, 2.2051 dB (at most 1) at tt_code0
- hold: met on the schematic, 0.0992185 mV (at most 5) at tt_code0
- supply_current: met on the schematic, 311.4975 uA (at most 530) at tt_code0
- powerdown_current: met on the schematic, 0.000939455 uA (at most 2) at tt_code0
- stability: met on the schematic, 66.386 deg (at least 60) at tt_code0
- startup: met on the schematic, 22.082 ns (at most 250) at tt_code0

tt, 27 C, 1.5 V, code 7 forced, 20 uA
-------------------------------------

Corner ``tt_code7``.

- startup: t_ns 22.08
- wake: code 7, settle_us 0.7089, gate_error_input_mv 0.01597, gate_error_output_mv 0.02303, gate_error_cmff_mv 0.001236, level_error_fgmp_mv 0.001143, vcm_error_mv 0.5842, least_copy_ua 14.37, least_source_ua 20.59, cm1_error_mv 1.546, cm1_peak_mv 6.136, vds_margin_mv 189.8, vds_margin_release_mv 173.4, output_mv 186.4
- hold: code 7, droop_mv 0.2969, node_drift_mv 2.728
- cutoff: code 7, f3db_mhz 6.869, ripple_db 0.6572, untrimmed_mhz 5.161
- stab: code 7, pm_deg 80.42, vcm_load_step_mv 0.178, gnet_int1_us 0.1935, gnet_int2_us -0.581, gnet_int3_us -0.5843
- supply: idd_ua 311.5, ipd_ua 0.0009395

Rows:

- wake: met on the schematic, 0.708882 us (at most 2.5) at tt_code7
- cutoff: missed on the schematic, 6.8692 MHz (at least 4.4, at most 5.6) at tt_code7
- ripple: met on the schematic, 0.6572 dB (at most 1) at tt_code7
- hold: met on the schematic, 0.296915 mV (at most 5) at tt_code7
- supply_current: met on the schematic, 311.4975 uA (at most 530) at tt_code7
- powerdown_current: met on the schematic, 0.000939455 uA (at most 2) at tt_code7
- stability: met on the schematic, 80.417 deg (at least 60) at tt_code7
- startup: met on the schematic, 22.082 ns (at most 250) at tt_code7
