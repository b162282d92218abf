# CI time

Last full run: `git clone . /tmp/ciclean3 && cd /tmp/ciclean3 && time taskset -c 0,1 bash .ci/run`
(commit dc7ed36, 2 cores by taskset, ngspice one thread per run):

- whole `.ci/run` (venv install + pytest): 7m57.688s wall; budget 60 minutes on 2 cores
- pytest: 63 passed, 1 skipped in 444.77s (0:07:24)

Slowest stages (pytest --durations; the 'setup' of the first test that needs a fixture is the fixture):

```
245.07s setup    tests/test_cgcpeff_layout.py::test_spacing_one_track_short_fails_the_check
87.46s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
25.14s call     tests/test_signoff.py::test_abutment_array
15.21s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
11.06s call     tests/test_determinism.py::test_byte_identical
10.50s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
8.19s call     tests/test_cml_schematic.py::test_chain_captures_and_swapped_inputs_invert
4.94s call     tests/test_seu.py::test_latch_bisection_matches_sweep
4.86s call     tests/test_damage.py::test_inner_node_cut_fails_lvs_and_simulation
4.24s call     tests/test_cgcpeff_schematic.py::test_function[tt]
3.55s call     tests/test_cgcpeff_schematic.py::test_function[ss]
3.49s call     tests/test_damage.py::test_only_gate_contact_removed_fails_lvs
3.40s call     tests/test_damage.py::test_nand2_inputs_swapped_fails_lvs
3.38s call     tests/test_cgcpeff_schematic.py::test_z_enhancement_gone_without_p3
2.71s call     tests/test_cgcpeff_schematic.py::test_z_enhanced_by_data_rise
2.19s call     tests/test_cgcpeff_schematic.py::test_sleep_fails_with_enable_cut_from_nor
2.10s call     tests/test_cgcpeff_schematic.py::test_sleep_holds
1.45s call     tests/test_cml_schematic.py::test_bias_sets_every_tail[tt]
1.39s call     tests/test_cml_schematic.py::test_bias_sets_every_tail[ss]
0.63s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml_clkentry-ss]
0.60s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml_clkentry-tt]
0.57s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml2cmos_1-tt]
0.56s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml2cmos_1-ss]
0.27s call     tests/test_bad_input.py::test_cell_that_cannot_fit
0.23s call     tests/test_cml_schematic.py::test_driver_reaches_swing[tt]
```

The flip-flop build (placement + routing, one core) is the cells fixture's long pole; the sign-off
fixture (DRC, LVS, extraction, tt/ss simulation of 7 cells in 2 processes) is next.
