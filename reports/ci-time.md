# CI time

Last full run: `git clone . /tmp/ci3 && cd /tmp/ci3 && time taskset -c 0,1 bash .ci/run`
(commit e5c0f1e, 2 cores by taskset, ngspice one thread per run, other jobs on other cores):

- whole `.ci/run` (venv install + pytest): 16m14.273s wall; budget 60 minutes on 2 cores
- pytest: 112 passed, 1 skipped, 1 xfailed in 949.38s (0:15:49)

Slowest stages (pytest --durations; the 'setup' of the first test that needs a fixture is the
fixture: building every cell, the Liberty regeneration, the OpenROAD block):

```
241.19s setup    tests/test_block.py::test_block_routes_and_signs_off
186.14s setup    tests/test_views.py::test_liberty_typ_regenerates_byte_identical
122.61s call     tests/test_block.py::test_block_routes_and_signs_off
101.26s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
83.63s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
30.05s call     tests/test_signoff.py::test_abutment_array
22.13s call     tests/test_column_tiling.py::test_column_tiles_drc_clean[2]
18.39s call     tests/test_column_tiling.py::test_column_tiles_drc_clean[1]
18.16s call     tests/test_determinism.py::test_byte_identical
16.43s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
15.37s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
12.22s call     tests/test_cml_schematic.py::test_chain_captures_and_swapped_inputs_invert
7.32s call     tests/test_cgcpeff_layout.py::test_enable_cut_from_the_nor_fails_the_sleep_test
6.26s call     tests/test_damage.py::test_inner_node_cut_fails_lvs_and_simulation
5.83s call     tests/test_seu.py::test_latch_bisection_matches_sweep
5.49s setup    tests/test_column_tiling.py::test_column_tiles_drc_clean[1]
5.45s call     tests/test_damage.py::test_nand2_inputs_swapped_fails_lvs
5.17s call     tests/test_damage.py::test_only_gate_contact_removed_fails_lvs
5.00s call     tests/test_cgcpeff_schematic.py::test_function[ss]
4.81s call     tests/test_cgcpeff_schematic.py::test_function[tt]
4.43s call     tests/test_cgcpeff_schematic.py::test_z_enhancement_gone_without_p3
3.88s call     tests/test_cgcpeff_schematic.py::test_z_enhanced_by_data_rise
3.15s call     tests/test_cgcpeff_schematic.py::test_sleep_holds
2.96s call     tests/test_cgcpeff_schematic.py::test_sleep_fails_with_enable_cut_from_nor
2.77s call     tests/test_cml_layout.py::test_same_inputs_same_gds
112 passed, 1 skipped, 1 xfailed in 949.38s (0:15:49)
```
