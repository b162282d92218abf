# Data converter: resistor-loaded input stage beside the mirror-loaded converter

Both laid out by the CML cells' engine (nutile.cells.cml_cells), extracted by Magic and measured in one run (nutile.bench.cml_compare, `make converter-report`). Corners: tt, ss; IREF 50 uA. Tail current: the converter's static supply current with the CML input fully one way; supply current, delay (input 0-crossing to OUT at VDD/2, mean of 4 rising and 4 falling edges), DCD and duty: 1010 at 2.5 Gb/s into one flip-flop D pin; highest rate: the extracted slice chain (PRBS7, CLK_PHASE, the eye criterion of reports/cml.md) at every rate of spec.RATES up to the first that fails, every other cell the same extraction in both rows. The mirror-loaded design (nutile/bench/cmp_cml2cmos_mirror.spice) is not a library cell.

| converter | corner | sites | tail current [uA] | supply current, 2.5 Gb/s [uA] | delay [ps] | DCD [ps] | duty [%] | highest chain rate |
|---|---|---|---|---|---|---|---|---|
| resistor-loaded (nutile_cml2cmos_1) | tt | 80 | 229 | 264 | 262.1 | 29.7 | 53.7 | 1 Gb/s |
| resistor-loaded (nutile_cml2cmos_1) | ss | 80 | 204 | 231 | 344.9 | 14.5 | 48.2 | 0.5 Gb/s |
| mirror-loaded (cmp_cml2cmos_mirror) | tt | 62 | 183 | 221 | 207.3 | 3.4 | 50.4 | 1 Gb/s |
| mirror-loaded (cmp_cml2cmos_mirror) | ss | 62 | 163 | 190 | 286.7 | 49.7 | 43.8 | 0.5 Gb/s |

<!-- provenance: begin -->
## Provenance

Made by `make converter-report` at commit 382be0ceb999 with uncommitted changes under nutile/, Python 3.11.
sources and inputs: sha256 0ce61d8e25cb27743160339cf4176564ef274306e3de31ab03321de7889a8ff6 over 394 files
(`python -m nutile.provenance reports/converters.md` lists the files and checks the hash; tests/test_provenance.py fails when they changed and this report did not.)
<!-- provenance: end -->
