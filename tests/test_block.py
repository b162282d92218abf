"""The OpenROAD block of tests/cases/block: every signed-off nutile row cell beside kit cells,
placed, clock-tree-synthesised and routed by OpenROAD-flow-scripts; the merged GDS must be clean
in the kit's DRC and match the routed netlist in the kit's LVS; OpenSTA must time every arc of
every nutile instance from nutile's Liberty and meet the stated 4 ns clock."""
import os
import shutil

import pytest

from nutile.views import block


def test_block_routes_and_signs_off(cells_dir, tmp_path):
    assert os.environ.get("FLOW_HOME") and shutil.which("openroad"), \
        "OpenROAD-flow-scripts missing: set FLOW_HOME (.ci/run sets /opt/orfs/flow) and put openroad on PATH"
    r = block.run(cells_dir, tmp_path / "block")
    nutile_used = {c for c in r["cells"] if c.startswith("nutile_")}
    assert nutile_used >= set(block.block_cells())
    assert any(c.startswith("sg13g2_") for c in r["cells"])
    assert r["drc_total"] == 0, r["drc"]
    assert r["lvs"] == "PASS", r["lvs_detail"]
    t = r["timing"]
    assert t["arcs"] > 0 and t["unannotated"] == [], t
    assert t["wns_ns"] > 0 and t["whs_ns"] >= 0, t
