# CI time

Last full run: `git clone . /tmp/ci5 && cd /tmp/ci5 && time taskset -c 2,3 bash .ci/run`
(commit 7699221, 2 cores by taskset, ngspice one thread per run, other jobs on other cores):

- whole `.ci/run` (venv install + pytest): 18m43.533s wall; budget 60 minutes on 2 cores
- pytest: 115 passed, 1 skipped, 1 xfailed in 1096.33s (0:18:16)

Slowest stages (pytest --durations; the 'setup' of the first test that needs a fixture is the
fixture: building every cell, the Liberty regeneration with the flip-flop, the OpenROAD block):

```
413.15s setup    tests/test_views.py::test_liberty_typ_regenerates_byte_identical
173.40s setup    tests/test_block.py::test_block_routes_and_signs_off
96.16s call     tests/test_block.py::test_block_routes_and_signs_off
86.86s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
78.00s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
50.07s setup    tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
25.58s call     tests/test_signoff.py::test_abutment_array
16.28s call     tests/test_column_tiling.py::test_column_tiles_drc_clean[1]
15.49s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
15.27s call     tests/test_column_tiling.py::test_column_tiles_drc_clean[2]
14.36s call     tests/test_determinism.py::test_byte_identical
12.74s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
11.37s call     tests/test_cml_schematic.py::test_chain_captures_and_swapped_inputs_invert
9.19s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
5.98s call     tests/test_cgcpeff_layout.py::test_enable_cut_from_the_nor_fails_the_sleep_test
5.00s call     tests/test_seu.py::test_latch_bisection_matches_sweep
4.91s call     tests/test_cgcpeff_schematic.py::test_function[tt]
4.83s call     tests/test_cgcpeff_schematic.py::test_function[ss]
4.68s setup    tests/test_column_tiling.py::test_column_tiles_drc_clean[1]
4.58s call     tests/test_damage.py::test_inner_node_cut_fails_lvs_and_simulation
4.09s call     tests/test_cgcpeff_schematic.py::test_z_enhanced_by_data_rise
3.83s call     tests/test_cgcpeff_schematic.py::test_z_enhancement_gone_without_p3
3.77s call     tests/test_views.py::test_flipflop_offgrid_clk_to_q_matches_liberty_and_halved_delay_fails
3.67s call     tests/test_damage.py::test_nand2_inputs_swapped_fails_lvs
3.54s call     tests/test_cgcpeff_schematic.py::test_sleep_fails_with_enable_cut_from_nor
115 passed, 1 skipped, 1 xfailed in 1096.33s (0:18:16)
```
