# CI time

Last full run: `git clone . /tmp/ci7 && cd /tmp/ci7 && time taskset -c 0,1 bash .ci/run`
(commit "Leaf LEF of the CML cells ...", 2 cores by taskset, ngspice one thread per run, other
jobs on other cores):

- whole `.ci/run` (venv install + pytest): 22m35s wall; budget 60 minutes on 2 cores
- pytest: 121 passed, 1 skipped, 1 xfailed in 1319.32s (0:21:59)

Time per stage (pytest --durations; the 'setup' of the first test that needs a fixture is the
fixture: building every cell, the Liberty regeneration with the flip-flop, the OpenROAD block,
the columns N = 1, 4, 8 built, checked and LEF'd in parallel):

```
488.29s setup    tests/test_views.py::test_liberty_typ_regenerates_byte_identical
246.81s setup    tests/test_block.py::test_block_routes_and_signs_off
124.07s call     tests/test_block.py::test_block_routes_and_signs_off
93.16s setup    tests/test_signoff.py::test_drc_clean[nutile_inv_1]
74.27s setup    tests/test_cml_layout.py::test_drc_clean[nutile_cml2cmos_1]
71.94s setup    tests/test_column_tiling.py::test_column_command_signs_off[1]
43.45s call     tests/test_column_tiling.py::test_column_transient_schematic_and_extracted
30.28s call     tests/test_signoff.py::test_abutment_array
16.86s call     tests/test_column_tiling.py::test_wired_column_drc_clean_and_lvs_pass
14.50s call     tests/test_determinism.py::test_byte_identical
14.23s call     tests/test_seu.py::test_cgcpeff_qi_qcrit_follows_load_and_keeper
13.35s call     tests/test_damage.py::test_metal1_space_below_rule_fails_drc
```

Added after that run, measured alone: the extracted CML cells' DC tests at tt and ss
(`tests/test_cml_layout.py -k extracted_cml`, 2 passed in 81 s on 2 cores, most of it the
module's shared CML build).
