"""What each generated report came from, so that a report whose sources changed is caught.

Every report under reports/ that a command writes ends with a provenance block: the command that
made it, the commit it was made at, and one sha256 over its sources and inputs:

- sources: every nutile module the report's generators import, followed through every import in
  the module (also those inside functions), and the data files of each package reached
  (schematics `*.spice`, Verilog models `*.v`); a Python module is hashed by its syntax tree with
  docstrings removed (a comment or docstring edit does not make a report stale, a code edit does);
- inputs: the committed files the report reads (views, test cases), and the kit's files under
  `$PDK_ROOT/ihp-sg13g2` that its runs read (models, cell library, DRC/LVS decks, Magic set-up),
  for the block the flow's ihp-sg13g2 platform, and for every report whose code reaches the rail
  keep-out (nutile.tech.powergrid) the platform files that module reads.

`tests/test_provenance.py` recomputes the hash of every committed report and fails when it differs
from the one written in the report. `python -m nutile.provenance [REPORT ...]` prints, per report,
the hash written, the hash now and the files that go into it.

This module is among no report's sources, though each generator imports it to write the block: no
figure comes from it, and with it hashed a report added to REPORTS made every other report stale
(it was hashed until the static-state report came). A change to how the hash is taken changes
every hash by itself. nutile/cli.py is not hashed for the column: the column's commands run the
modules listed in COLUMN_CMD.

The hash depends on the Python version's syntax trees: reports are made and checked with the
project's venv Python (3.11).
"""
import ast
import hashlib
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

KIT_DIRS = ("libs.tech/ngspice", "libs.tech/magic", "libs.tech/klayout/tech", "libs.tech/klayout/python",
            "libs.ref/sg13g2_stdcell")
PLATFORM = "platforms/ihp-sg13g2"          # under $FLOW_HOME, for the block


class ProvenanceError(RuntimeError):
    pass


# what `nutile column` runs (nutile/cli.py, the argument parsing around it, is not hashed)
COLUMN_CMD = ["nutile.column.compose", "nutile.column.schematic", "nutile.verify.drc", "nutile.verify.lvs",
              "nutile.verify.spacing", "nutile.verify.ties", "nutile.views.column_lef"]

# report: generators (modules whose import closure is hashed), committed inputs (globs under the
# repository), whether the flow's platform is an input, and the command that writes the report
REPORTS = {
    "reports/cells.md": (["nutile.cells.library", "nutile.verify.signoff", "nutile.cells.report",
                          "nutile.views.libcompare"], ["views/*.lib"], False, "make report"),
    "reports/block.md": (["nutile.cells.library", "nutile.views.block"],
                         ["views/*.lib", "views/nutile.lef", "tests/cases/block/*"], True, "make block"),
    "reports/cgcpeff.md": (["nutile.cells.library", "nutile.verify.signoff", "nutile.cells.cgcpeff_report"],
                           [], False, "make cgcpeff-report"),
    "reports/cml.md": (["nutile.cells.cml_cells", "nutile.bench.cml_post"], [], False, "make cml-report"),
    "reports/converters.md": (["nutile.cells.cml_cells", "nutile.bench.cml_compare"], [], False,
                              "make converter-report"),
    "reports/column.md": (["nutile.cells.library", "nutile.cells.cml_cells", *COLUMN_CMD, "nutile.column.report"],
                          [], False, "make column-report"),
    "reports/seu.md": (["nutile.cells.library", "nutile.bench.seu_report"], ["views/*.lib"], False, "make seu"),
    "reports/window.md": (["nutile.cells.library", "nutile.bench.window"], ["views/*.lib"], False, "make window"),
    "reports/float.md": (["nutile.cells.library", "nutile.bench.static_state_report"], [], False, "make float"),
    "reports/rings.md": (["nutile.cells.library", "nutile.cells.rings_report"], [], False, "make rings"),
}

# writes the provenance block and takes the hash: among no report's sources (module doc)
SELF = "nutile.provenance"

BEGIN, END = "<!-- provenance: begin -->", "<!-- provenance: end -->"
_LINE = re.compile(r"^sources and inputs: sha256 ([0-9a-f]{64}) over (\d+) files$", re.M)


# ---- the closure of a generator ------------------------------------------------------------

def _module_file(name: str, root: Path) -> Path | None:
    parts = name.split(".")
    p = root.joinpath(*parts)
    if (p / "__init__.py").exists():
        return p / "__init__.py"
    if p.with_suffix(".py").exists():
        return p.with_suffix(".py")
    return None


def _imports(path: Path, name: str) -> set[str]:
    """nutile modules imported anywhere in the file (absolute and relative imports)."""
    tree = ast.parse(path.read_text(), str(path))
    pkg = name if path.name == "__init__.py" else name.rpartition(".")[0]
    out = set()
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            out |= {a.name for a in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                up = pkg.split(".")[:len(pkg.split(".")) - (node.level - 1)]
                base = ".".join(up + ([base] if base else []))
            out.add(base)
            out |= {f"{base}.{a.name}" for a in node.names}     # `from pkg import module`
    return {m for m in out if m == "nutile" or m.startswith("nutile.")}


def closure(generators, root: Path = ROOT) -> list[Path]:
    """Every file the generators' code and data come from, sorted."""
    seen, todo, files = set(), list(generators), set()
    while todo:
        name = todo.pop()
        if name in seen:
            continue
        seen.add(name)
        if name == SELF:
            continue
        f = _module_file(name, root)
        if f is None:
            if name in generators:
                raise ProvenanceError(f"generator {name} not found under {root}")
            continue                     # `from nutile.x import a_function`: not a module
        files.add(f)
        parts = name.split(".")
        for i in range(1, len(parts)):   # importing a.b.c runs a/__init__ and a/b/__init__
            todo.append(".".join(parts[:i]))
        todo += sorted(_imports(f, name))
    for d in {f.parent for f in files}:  # package data: schematics, Verilog models
        files |= {p for p in d.iterdir() if p.is_file() and p.suffix in (".spice", ".cdl", ".v")}
    return sorted(files)


def _strip_docstrings(tree):
    for node in ast.walk(tree):
        if isinstance(node, (ast.Module, ast.FunctionDef, ast.AsyncFunctionDef, ast.ClassDef)):
            b = node.body
            if b and isinstance(b[0], ast.Expr) and isinstance(b[0].value, ast.Constant) \
                    and isinstance(b[0].value.value, str):
                node.body = b[1:] or [ast.Pass()]
    return tree


def file_digest(p: Path) -> str:
    if p.suffix == ".py":
        tree = _strip_docstrings(ast.parse(p.read_text(), str(p)))
        data = ast.dump(tree, annotate_fields=True, include_attributes=False).encode()
    else:
        data = p.read_bytes()
    return hashlib.sha256(data).hexdigest()


def _tree_files(d: Path) -> list[Path]:
    if not d.is_dir():
        raise ProvenanceError(f"input folder {d} does not exist")
    return sorted(p for p in d.rglob("*") if p.is_file() and "__pycache__" not in p.parts
                  and p.suffix != ".pyc")


def inputs(report: str, root: Path = ROOT) -> list[tuple[str, Path]]:
    """(label, path) of every file the report's hash covers, in a fixed order."""
    if report not in REPORTS:
        raise ProvenanceError(f"{report} is not a generated report (nutile.provenance.REPORTS)")
    gens, globs, platform, _ = REPORTS[report]
    out = [(str(p.relative_to(root)), p) for p in closure(gens, root)]
    for g in globs:
        hits = sorted(root.glob(g))
        if not hits:
            raise ProvenanceError(f"{report}: no committed input matches {g}")
        out += [(str(p.relative_to(root)), p) for p in hits]
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        raise ProvenanceError("PDK_ROOT is not set: the kit's files are inputs of every report")
    kit = Path(pdk) / "ihp-sg13g2"
    for d in KIT_DIRS:
        out += [("$PDK_ROOT/ihp-sg13g2/" + str(p.relative_to(kit)), p) for p in _tree_files(kit / d)]
    grid = root / "nutile" / "tech" / "powergrid.py"
    if platform or grid in {p for _, p in out}:
        flow = os.environ.get("FLOW_HOME")
        if not flow:
            raise ProvenanceError(f"FLOW_HOME is not set: the flow's {PLATFORM} is an input of {report}")
        pd = Path(flow) / PLATFORM
        if platform:
            files = _tree_files(pd)
        else:                           # the row template's rail keep-out reads these files only
            from nutile.tech.powergrid import PLATFORM_FILES
            files = [pd / f for f in PLATFORM_FILES]
            missing = [str(f) for f in files if not f.is_file()]
            if missing:
                raise ProvenanceError(f"input file(s) {', '.join(missing)} do not exist")
        out += [("$FLOW_HOME/" + str(p.relative_to(flow)), p) for p in files]
    return out


def fingerprint(report: str, root: Path = ROOT) -> tuple[str, int]:
    h = hashlib.sha256()
    files = inputs(report, root)
    for label, p in files:
        h.update(f"{label}\0{file_digest(p)}\n".encode())
    return h.hexdigest(), len(files)


# ---- the block in the report ---------------------------------------------------------------

def _commit(root: Path) -> str:
    try:
        head = subprocess.run(["git", "rev-parse", "--short=12", "HEAD"], cwd=root, capture_output=True,
                              text=True, check=True).stdout.strip()
        dirty = subprocess.run(["git", "status", "--porcelain", "--untracked-files=no", "--", "nutile"],
                               cwd=root, capture_output=True, text=True, check=True).stdout.strip()
    except (OSError, subprocess.CalledProcessError):
        return "unknown (not a git checkout)"
    return head + (" with uncommitted changes under nutile/" if dirty else "")


def block(report: str, root: Path = ROOT) -> str:
    digest, n = fingerprint(report, root)
    cmd = REPORTS[report][3]
    return "\n".join([
        BEGIN, "## Provenance", "",
        f"Made by `{cmd}` at commit {_commit(root)}, Python {sys.version_info[0]}.{sys.version_info[1]}.",
        f"sources and inputs: sha256 {digest} over {n} files",
        "(`python -m nutile.provenance " + report + "` lists the files and checks the hash; "
        "tests/test_provenance.py fails when they changed and this report did not.)",
        END, ""])


def stamp(path: Path, report: str, root: Path = ROOT) -> None:
    """Write (or replace) the provenance block at the end of the written report `path`."""
    text = path.read_text()
    if BEGIN in text:
        text = text[:text.index(BEGIN)].rstrip("\n") + "\n"
    path.write_text(text.rstrip("\n") + "\n\n" + block(report, root))


def written(text: str) -> tuple[str, int]:
    """The (hash, file count) a report's text carries; raises if its block is missing or garbled."""
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise ProvenanceError("no single provenance block (begin/end markers)")
    blk = text[text.index(BEGIN):text.index(END)]
    m = _LINE.findall(blk)
    if len(m) != 1:
        raise ProvenanceError("provenance block without exactly one 'sources and inputs: sha256 ...' line")
    return m[0][0], int(m[0][1])


def check(report: str, text: str | None = None, root: Path = ROOT) -> None:
    """Raise ProvenanceError unless the report's written hash equals the hash of its sources now."""
    text = (root / report).read_text() if text is None else text
    got, n = written(text)
    now, m = fingerprint(report, root)
    if got != now:
        raise ProvenanceError(f"{report} is stale: made from sources and inputs {got[:12]} ({n} files), "
                              f"they are now {now[:12]} ({m} files); regenerate it with "
                              f"`{REPORTS[report][3]}`")


def main(argv=None) -> int:
    reports = (argv if argv is not None else sys.argv[1:]) or list(REPORTS)
    bad = 0
    for r in reports:
        try:
            check(r)
            print(f"{r}: current")
        except ProvenanceError as e:
            bad += 1
            print(f"{r}: {e}")
        if len(reports) == 1:
            for label, _ in inputs(r):
                print("  " + label)
    return 1 if bad else 0


if __name__ == "__main__":
    sys.exit(main())
