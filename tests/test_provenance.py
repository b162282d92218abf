"""Reports cannot go stale: every generated report carries the hash of its sources and inputs
(nutile.provenance), and each committed report's hash equals the hash of what it comes from now.
Planted on a copy of the repository: a code edit in a module the report's generator imports makes
it stale, a docstring or comment edit does not, an edit outside its generators' imports does not;
a changed committed input makes it stale; a missing, doubled or garbled provenance block, an
unknown report, a missing generator and a missing kit folder fail. An edit of nutile/provenance.py
itself, which takes the hash and writes the block, leaves every report current."""
import os
import shutil
from pathlib import Path

import pytest

from nutile import provenance as P

ROOT = Path(__file__).resolve().parents[1]


@pytest.mark.parametrize("report", sorted(P.REPORTS))
def test_committed_report_is_current(report):
    P.check(report)


def _copy(tmp_path) -> Path:
    r = tmp_path / "repo"
    shutil.copytree(ROOT / "nutile", r / "nutile", ignore=shutil.ignore_patterns("__pycache__"))
    for d in ("reports", "views", "tests/cases"):
        shutil.copytree(ROOT / d, r / d)
    return r


def _edit(path: Path, old: str, new: str):
    t = path.read_text()
    assert t.count(old) == 1, (path, old)
    path.write_text(t.replace(old, new))


def test_copy_is_current(tmp_path):
    r = _copy(tmp_path)
    for report in P.REPORTS:
        P.check(report, root=r)


def test_code_edit_makes_stale(tmp_path):
    r = _copy(tmp_path)
    _edit(r / "nutile/bench/seu.py", "QMAX = ", "QMAX = 1.01 * ")
    with pytest.raises(P.ProvenanceError, match="stale"):
        P.check("reports/seu.md", root=r)
    P.check("reports/block.md", root=r)          # the block does not import the SEU bench


def test_shared_module_edit_makes_every_importer_stale(tmp_path):
    r = _copy(tmp_path)
    _edit(r / "nutile/netlists/nutile_cgcpeff_1.spice", "\nMN1 X Z", "\nMN1X X Z")
    for report in P.REPORTS:
        with pytest.raises(P.ProvenanceError, match="stale"):
            P.check(report, root=r)


def test_docstring_and_comment_edits_do_not(tmp_path):
    r = _copy(tmp_path)
    p = r / "nutile/bench/seu.py"
    t = p.read_text()
    assert t.startswith('"""')
    p.write_text('"""Reworded. ' + t[3:].replace("\nQMAX = ", "\n# a new comment\nQMAX = ", 1))
    P.check("reports/seu.md", root=r)


def test_edit_outside_the_imports_does_not(tmp_path):
    r = _copy(tmp_path)
    _edit(r / "nutile/targets.py", "CHAR_AIM_S = 300", "CHAR_AIM_S = 301")
    for report in P.REPORTS:
        P.check(report, root=r)


def test_provenance_edit_leaves_every_report_current(tmp_path):
    """nutile/provenance.py writes the block and is among no report's sources: a code edit there
    (a report added to its table) leaves every report current."""
    r = _copy(tmp_path)
    _edit(r / "nutile/provenance.py", '\n# writes the provenance block', '\nEXTRA = {"reports/x.md": 1}\n# writes the provenance block')
    for report in P.REPORTS:
        P.check(report, root=r)
        assert "nutile/provenance.py" not in [label for label, _ in P.inputs(report, r)]


def test_committed_input_change_makes_stale(tmp_path):
    r = _copy(tmp_path)
    p = r / "views/nutile_typ_1p20V_25C.lib"
    p.write_text(p.read_text().replace("area : ", "area :  ", 1))
    with pytest.raises(P.ProvenanceError, match="stale"):
        P.check("reports/cells.md", root=r)
    with pytest.raises(P.ProvenanceError, match="stale"):      # its data times come from the Liberty
        P.check("reports/seu.md", root=r)
    P.check("reports/cgcpeff.md", root=r)                        # reads no view


@pytest.mark.parametrize("damage", ["no block", "two blocks", "garbled hash", "no hash line"])
def test_block_damage_fails(tmp_path, damage):
    text = (ROOT / "reports/seu.md").read_text()
    blk = text[text.index(P.BEGIN):]
    if damage == "no block":
        text = text[:text.index(P.BEGIN)]
    elif damage == "two blocks":
        text = text + "\n" + blk
    elif damage == "garbled hash":
        i = text.index("sha256 ") + 7
        text = text[:i] + "g" + text[i + 1:]
    else:
        text = "\n".join(l for l in text.splitlines() if not l.startswith("sources and inputs:"))
    with pytest.raises(P.ProvenanceError):
        P.check("reports/seu.md", text=text)


def test_hash_edited_in_the_report_fails():
    text = (ROOT / "reports/seu.md").read_text()
    got, _ = P.written(text)
    other = ("0" if got[0] != "0" else "1") + got[1:]
    with pytest.raises(P.ProvenanceError, match="stale"):
        P.check("reports/seu.md", text=text.replace(got, other))


def test_unknown_report_and_missing_generator(tmp_path):
    with pytest.raises(P.ProvenanceError, match="not a generated report"):
        P.fingerprint("reports/ci-time.md")
    r = _copy(tmp_path)
    (r / "nutile/bench/seu_report.py").unlink()
    with pytest.raises(P.ProvenanceError, match="not found"):
        P.fingerprint("reports/seu.md", root=r)


def test_missing_kit_fails(tmp_path, monkeypatch):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(P.ProvenanceError, match="does not exist"):
        P.fingerprint("reports/seu.md")
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(P.ProvenanceError, match="PDK_ROOT is not set"):
        P.fingerprint("reports/seu.md")


def test_block_needs_the_flow(monkeypatch):
    monkeypatch.delenv("FLOW_HOME", raising=False)
    with pytest.raises(P.ProvenanceError, match="FLOW_HOME"):
        P.fingerprint("reports/block.md")


def test_stamp_replaces_its_block(tmp_path):
    p = tmp_path / "r.md"
    p.write_text("# r\n\nbody\n")
    P.stamp(p, "reports/seu.md")
    P.stamp(p, "reports/seu.md")
    t = p.read_text()
    assert t.count(P.BEGIN) == 1 and t.startswith("# r\n\nbody\n")
    P.check("reports/seu.md", text=t)
