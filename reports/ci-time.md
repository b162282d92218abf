# CI time

Measured with `git clone . /tmp/x && cd /tmp/x && time taskset -c 0,1 bash .ci/run` style runs on this
machine's kind (2 cores given by taskset; ngspice one thread per run). Run of commit 287c236 minus the ENABLE-test signature fix:

- whole `.ci/run` (venv install + pytest): 6m53.691s wall (taskset -c 2,3); an earlier run on taskset -c 0,1: 5m54.150s
- pytest: 63 passed, 1 error in 387.75s (0:06:27)

Slowest stages (pytest --durations, same run; 'setup' of the first test that needs a fixture is the fixture):

```
182.62s setup    tests/test_cgcpeff_layout.py::test_spacing_one_track_short_fails_the_check
86.04s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
22.18s call     tests/test_signoff.py::test_abutment_array
15.49s call     tests/test_determinism.py::test_byte_identical
14.74s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
12.87s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
10.42s call     tests/test_cml_schematic.py::test_chain_captures_and_swapped_inputs_invert
5.53s call     tests/test_seu.py::test_latch_bisection_matches_sweep
5.14s call     tests/test_damage.py::test_inner_node_cut_fails_lvs_and_simulation
4.26s call     tests/test_damage.py::test_only_gate_contact_removed_fails_lvs
4.20s call     tests/test_cgcpeff_schematic.py::test_function[ss]
4.11s call     tests/test_cgcpeff_schematic.py::test_function[tt]
3.55s call     tests/test_damage.py::test_nand2_inputs_swapped_fails_lvs
2.97s call     tests/test_cgcpeff_schematic.py::test_z_enhanced_by_data_rise
2.60s call     tests/test_cgcpeff_schematic.py::test_z_enhancement_gone_without_p3
2.40s call     tests/test_cgcpeff_schematic.py::test_sleep_fails_with_enable_cut_from_nor
2.33s call     tests/test_cgcpeff_schematic.py::test_sleep_holds
1.48s call     tests/test_cml_schematic.py::test_bias_sets_every_tail[ss]
1.18s call     tests/test_cml_schematic.py::test_bias_sets_every_tail[tt]
0.54s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml_clkentry-tt]
0.48s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml_clkentry-ss]
0.41s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml2cmos_1-ss]
0.40s call     tests/test_cml_schematic.py::test_converter_full_cmos_levels_from_cml_swing[nutile_cml2cmos_1-tt]
0.25s call     tests/test_bad_input.py::test_cell_that_cannot_fit
0.19s call     tests/test_cml_schematic.py::test_driver_reaches_swing[ss]
```

Budget: 60 minutes on 2 cores. The flip-flop build (placement + routing, one core) is the cells
fixture's long pole; the sign-off fixture (DRC, LVS, extraction, tt/ss simulation of 7 cells) is next.
