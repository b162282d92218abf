"""No fault switch lives in the product: a bug a test plants is a patch under tests/patches/ that
the test applies to a copy of nutile (tests/patching.py); damage to GDS, netlists or Liberty is
done by the test on a copy. These checks keep it so: nothing in nutile/ speaks of planting faults
for tests, every patch says in its first line that it is a deliberate test bug and applies to
today's nutile/, and the copy it makes is the one a child process imports."""
import re

import pytest

from patching import PATCHES, ROOT, patched_copy, run_patched

# words a fault switch or a test-only helper in the product is written with
SWITCH_WORDS = re.compile(r"planted|plant a |for the tests\b|used to plant|deliberate test bug|fault switch",
                          re.I)


def test_no_fault_switch_in_the_product():
    hits = []
    for f in sorted((ROOT / "nutile").rglob("*")):
        if f.is_file() and f.suffix in (".py", ".tcl", ".spice", ".cdl", ".v", ".mk", ".lyp"):
            for k, line in enumerate(f.read_text().splitlines(), 1):
                if SWITCH_WORDS.search(line):
                    hits.append(f"{f.relative_to(ROOT)}:{k}: {line.strip()}")
    assert hits == [], "\n".join(hits)


def test_the_word_check_finds_a_switch(tmp_path):
    """The check above on made-up lines: a fault switch as it was written before is found."""
    assert SWITCH_WORDS.search("`swap` = (row, pin, pin): a planted fault for the tests")
    assert SWITCH_WORDS.search("(used to plant a wrong table in tests)")
    assert not SWITCH_WORDS.search("the converter's differential inputs")


PATCH_NAMES = sorted(p.stem for p in PATCHES.glob("*.patch"))


def test_there_are_patches():
    assert PATCH_NAMES, f"no patch in {PATCHES}"


@pytest.mark.parametrize("name", PATCH_NAMES)
def test_patch_says_what_it_is_and_applies(name, tmp_path):
    text = (PATCHES / f"{name}.patch").read_text()
    assert text.splitlines()[0].startswith("Deliberate test bug"), text.splitlines()[0]
    copy = patched_copy(name, tmp_path / "copy")
    changed = []
    for f in sorted((copy / "nutile").rglob("*.py")):
        orig = ROOT / "nutile" / f.relative_to(copy / "nutile")
        if f.read_text() != orig.read_text():
            changed.append(str(f.relative_to(copy)))
    touched = sorted(set(re.findall(r"^\+\+\+ b/(\S+)", text, re.M)))
    assert changed == touched, (changed, touched)
    # every line the patch adds says, where it is code, that it is the deliberate bug
    added = [l[1:] for l in text.splitlines() if l.startswith("+") and not l.startswith("+++")]
    assert any("deliberate test bug" in l for l in added), added
    p = run_patched(copy, "import importlib\n" +
                    "".join(f"importlib.import_module({m!r})\n" for m in
                            (c[:-3].replace("/", ".") for c in changed)))
    assert p.returncode == 0, p.stderr


def test_a_patch_without_its_head_is_refused(tmp_path):
    src = PATCHES / f"{PATCH_NAMES[0]}.patch"
    body = src.read_text()
    (tmp_path / "x.patch").write_text(body[body.index("--- a/"):])
    with pytest.raises(ValueError, match="deliberate test bug"):
        patched_copy("x", tmp_path / "copy", tmp_path)


def test_a_patch_that_no_longer_applies_fails(tmp_path):
    """A patch whose context is not in today's nutile/ (the product moved) is an error, never a
    copy without the bug."""
    src = (PATCHES / f"{PATCH_NAMES[0]}.patch").read_text()
    lines = src.splitlines()
    k = next(i for i, l in enumerate(lines) if l.startswith(" ") and l.strip())
    lines[k] = " " + lines[k][1:] + "  # context that is not in nutile/"
    (tmp_path / "x.patch").write_text("\n".join(lines) + "\n")
    with pytest.raises(RuntimeError, match="does not apply"):
        patched_copy("x", tmp_path / "copy", tmp_path)
