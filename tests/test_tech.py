"""The rule table and the row template come from the kit's files, not from copies."""
import json
import os
import subprocess
import sys

from nutile.pdk import kit
from nutile.tech.layers import layer
from nutile.tech.lef import site, track
from nutile.tech.rules import R, USED
from nutile.tech.row import row


def test_rules_are_the_kits():
    p = kit("libs.tech", "klayout", "tech", "drc", "rule_decks", "sg13g2_tech_default.json")
    table = json.loads(p.read_text())["drc_rules"]
    for name in USED:
        assert getattr(R, name) == table[name]


def test_layers_and_pitches():
    assert layer("Activ") == (1, 0) and layer("GatPoly") == (5, 0) and layer("Cont") == (6, 0)
    assert layer("Metal1") == (8, 0) and layer("Metal1.pin") == (8, 2) and layer("Metal1.text") == (8, 25)
    assert layer("prBoundary") == (189, 4)
    assert site() == (0.48, 3.78)
    assert track("Metal1").pitch == 0.42 and track("Metal2").pitch == 0.48


def test_row_template_obeys_its_rules():
    t = row()
    assert t.height == 3780 and t.site_w == 480
    assert t.n_bot - t.tap_psd_h // 2 >= round(R.pSD_j * 1000)
    assert t.psd_top - t.p_top >= round(R.pSD_i * 1000)
    assert t.well_y - t.n_top_max >= round(R.NW_c * 1000)
    assert t.p_bot_min - t.well_y >= round(R.NW_d * 1000)


def test_missing_pdk_root_is_a_clear_error(tmp_path):
    env = {k: v for k, v in os.environ.items() if k != "PDK_ROOT"}
    p = subprocess.run([sys.executable, "-m", "nutile.cli", "cells", "-o", str(tmp_path)], env=env,
                       capture_output=True, text=True)
    assert p.returncode == 2
    assert "PDK_ROOT is not set" in p.stderr
    assert not list(tmp_path.iterdir())
