"""The kit's KLayout DRC (run_drc.py --no_density) on one GDS; errors counted per rule from the lyrdb.

Running the tool and reading what it left are two steps: `run_drc` runs it, `read_drc` judges a
finished run from its folder, its exit code and its log, and raises DrcError naming the reason
whenever the run cannot be trusted. What the kit's run_drc.py does, read from the script:
- it runs each rule table (`main`, then the `sg13g2_maximal` deck; nutile passes --mp=1 so the
  tables run one after the other in this order) as its own `klayout -b` process and merges their
  reports into <gds>_<topcell>_full.lyrdb;
- it exits 0 for a clean report and 1 for violations, but also 1 for its own errors (an uncaught
  exception when a klayout process dies, `exit(1)` on a missing layout or topcell); in its parallel
  mode a table whose klayout dies is only logged ("<table> generated an exception") and the other
  tables' reports are merged as if nothing happened.
So a run counts only when: the exit code is 0 or 1; every table nutile runs was started and its
deck logged its own "completed" line; the log holds no error besides the violation summary; the
merged report exists, is not empty, loads as a KLayout report database, has the run's top cell,
holds categories of both tables (every rule the maximal deck printed is a category with the count
it printed); and the exit code, the log's verdict and the report's items agree."""
import collections
import os
import re
import shutil
import subprocess
import sys
from dataclasses import dataclass, field
from pathlib import Path

import klayout.rdb as rdb

from nutile.pdk import kit

# the rule tables run_drc.py runs as nutile calls it (--mp=1 --no_density, no --antenna, extra rules on)
TABLES = ("main", "sg13g2_maximal")
LOG = "run_drc.log"                 # run_drc.py's stdout and stderr between nutile's own lines
OWN = "nutile: "                    # how nutile's own lines in LOG begin (the reader skips them)


class DrcError(RuntimeError):
    """The DRC run cannot be read as a result. `crash`: a process of the run died (a klayout of
    one table, or run_drc.py itself), the one failure that run_drc retries once."""

    def __init__(self, msg: str, crash: bool = False):
        super().__init__(msg)
        self.crash = crash


@dataclass
class DrcResult:
    gds: str
    errors: dict          # rule -> count
    rundir: str
    retries: list = field(default_factory=list)   # the crash each retry followed, as read

    @property
    def total(self) -> int:
        return sum(self.errors.values())

    @property
    def clean(self) -> bool:
        return self.total == 0


def kit_python() -> str:
    """run_drc.py wants klayout, docopt and pandas: the tools' Python if set, else ours."""
    return os.environ.get("PYTHON_EXE") or sys.executable


def run_drc(gds: Path, rundir: Path, topcell: str | None = None, threads: int = 1) -> DrcResult:
    """One DRC run. `threads`: KLayout threads of the deck (the kit passes it as density_thr);
    1 when cells run in parallel processes. A run whose process crashed is run once more (the kit
    deck segfaulted now and then in deep mode with several threads): the crash is kept in the
    result's `retries`, in the run log, and the crashed run's files in <rundir>/attempt1. A second
    crash, and every other failure, raises DrcError."""
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    shutil.rmtree(rundir / "attempt1", ignore_errors=True)
    try:
        return _run_once(gds, rundir, topcell, threads, [])
    except DrcError as e:
        if not e.crash:
            raise
        first = str(e)
    keep = rundir.parent / f".{rundir.name}.attempt1"
    shutil.rmtree(keep, ignore_errors=True)
    rundir.rename(keep)
    rundir.mkdir(parents=True)
    keep.rename(rundir / "attempt1")
    note = f"{OWN}attempt 2 of 2: attempt 1 crashed ({first}); its files are in {rundir / 'attempt1'}".replace("\n", " ")
    print(f"[drc] {gds.name}: {note}", file=sys.stderr, flush=True)
    try:
        return _run_once(gds, rundir, topcell, threads, [first], note)
    except DrcError as e:
        said = "crashed twice" if e.crash else "failed after a crash"
        raise DrcError(f"DRC of {gds.name} {said}: attempt 1: {first}; attempt 2: {e}", crash=e.crash) from None


def _run_once(gds, rundir, topcell, threads, retries, note="") -> DrcResult:
    rundir.mkdir(parents=True, exist_ok=True)
    for old in list(rundir.glob("*.lyrdb")) + list(rundir.glob("*.log")):
        old.unlink()
    cmd = [kit_python(), str(kit("libs.tech", "klayout", "tech", "drc", "run_drc.py")),
           f"--path={gds}", f"--run_dir={rundir}", "--no_density", f"--density_thr={threads}", "--mp=1"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, capture_output=True, text=True)
    log = p.stdout + p.stderr
    (rundir / LOG).write_text((note + "\n" if note else "") + log
                              + f"{OWN}run_drc.py exited with code {p.returncode}\n")
    res = read_drc(rundir, p.returncode, log)
    res.gds, res.retries = str(gds), retries
    return res


def read_drc(rundir: Path, returncode: int, log: str) -> DrcResult:
    """The result of a finished run_drc.py run in `rundir` that exited with `returncode` and
    printed `log`; DrcError naming the reason when the run cannot be trusted (see the module)."""
    rundir = Path(rundir)
    where = f"DRC in {rundir}"
    log = "\n".join(l for l in log.splitlines() if not l.startswith(OWN))
    m = re.search(r"Running IHP-SG13G2 \S+ checks on design (\S+), topcell: (\S+)", log)
    gds, top = (m.group(1), m.group(2)) if m else ("?", None)
    crashed = _crash_lines(log)
    if returncode not in (0, 1):
        raise DrcError(f"{where}: run_drc.py exited with code {returncode} (0 is clean, 1 violations): "
                       f"a crash{': ' + _said(crashed) if crashed else ''}", crash=True)
    if crashed:
        raise DrcError(f"{where}: a process of the run died: {_said(crashed, 3)}", crash=True)
    started = re.findall(r"Running IHP-SG13G2 (.+?) checks on design", log)
    missing = [t for t in TABLES if t not in started]
    if missing:
        raise DrcError(f"{where}: tables {missing} were never started (log: {started or 'none started'})")
    unfinished = [t for t in started if not re.search(_done(t), log)]
    if unfinished:
        raise DrcError(f"{where}: tables {unfinished} started but their deck never logged its end", crash=True)
    other = _error_lines(log)
    if other:
        raise DrcError(f"{where}: the log reports errors: {_said(other, 3)}")
    passed = "KLayout DRC Check Passed" in log
    failed = "KLayout DRC Check Failed: Violations were detected" in log
    if passed == failed:
        raise DrcError(f"{where}: the log holds {'both verdicts' if passed else 'no verdict'} of run_drc.py")
    if (returncode == 0) != passed:
        raise DrcError(f"{where}: exit code {returncode} but the log says "
                       f"{'passed' if passed else 'violations'}")
    errors = _read_report(rundir, where, top)
    cats = errors.pop(None)
    _check_maximal(log, cats, errors, where)
    said = re.search(r"Violated rules are : \{(.*)\}", log)
    said = {s.strip().strip("'\"") for s in said.group(1).split(",")} if said else set()
    if returncode == 0 and errors:
        raise DrcError(f"{where}: exit code 0 but the report holds violations {errors}")
    if returncode == 1 and not errors:
        raise DrcError(f"{where}: exit code 1 but the report holds no violation: an error, not a result")
    if returncode == 1 and said != set(errors):
        raise DrcError(f"{where}: the log names violated rules {sorted(said)}, the report {sorted(errors)}")
    return DrcResult(gds, errors, str(rundir))


def _done(table: str) -> str:
    """What the table's deck logs when it has run to its end."""
    if table == "sg13g2_maximal":
        return r"KLayout DRC run for maximum ruleSet completed in"
    return rf"KLayout DRC run for tables '{re.escape(table)}' completed in"


def _crash_lines(log: str) -> list[str]:
    """Lines saying a process of the run died: run_drc.py's parallel mode logs '<table> generated
    an exception', its one-process mode dies with a traceback of check_call's CalledProcessError."""
    pats = ("generated an exception", "Traceback (most recent call last)", "CalledProcessError",
            "returned non-zero exit status", "died with <Signals", "Segmentation fault", "core dumped")
    return [l.strip() for l in log.splitlines() if any(p in l for p in pats)]


def _error_lines(log: str) -> list[str]:
    """ERROR lines of run_drc.py other than its violation summary, and klayout's own 'ERROR:'."""
    ok = ("KLayout DRC Check Failed: Violations were detected", "Violated rules are :")
    out = []
    for l in log.splitlines():
        m = re.match(r".*\|\s*ERROR\s*\|\s?(.*)$", l)
        if m:
            msg = m.group(1).strip()
            if msg and not set(msg) <= {"="} and not any(o in msg for o in ok):
                out.append(msg)
        elif re.match(r"\s*ERROR\b", l):
            out.append(l.strip())
    return out


def _said(lines, n=2) -> str:
    return " | ".join(lines[:n]) + (f" (and {len(lines) - n} more)" if len(lines) > n else "")


def _read_report(rundir: Path, where: str, top: str | None) -> dict:
    """{rule: items} of the merged report, with its category names under the key None."""
    dbs = sorted(rundir.glob("*_full.lyrdb"))
    if not dbs:
        raise DrcError(f"{where}: no report (*_full.lyrdb) written")
    if len(dbs) > 1:
        raise DrcError(f"{where}: {len(dbs)} reports {[d.name for d in dbs]}, one expected")
    path = dbs[0]
    if path.stat().st_size == 0:
        raise DrcError(f"{where}: the report {path.name} is empty")
    db = rdb.ReportDatabase("")
    try:
        db.load(str(path))
    except Exception as e:              # klayout raises RuntimeError on a garbled database
        raise DrcError(f"{where}: the report {path.name} is not a KLayout report database ({e})") from None
    cats = [c.name() for c in db.each_category()]
    if not cats:
        raise DrcError(f"{where}: the report {path.name} holds no rule categories")
    if top and db.top_cell_name != top:
        raise DrcError(f"{where}: the report {path.name} is of top cell {db.top_cell_name!r}, the run of {top!r}")
    cnt = collections.Counter()
    for it in db.each_item():
        cnt[db.category_by_id(it.category_id()).name()] += 1
    items = sum(cnt.values())
    if items != db.num_items():
        raise DrcError(f"{where}: the report {path.name} holds {db.num_items()} items, {items} in categories")
    return {**dict(sorted(cnt.items())), None: cats}


def _check_maximal(log: str, cats: list, errors: dict, where: str):
    """The maximal deck prints 'Rule <name>: <n> error(s)' for each of its rules: every such rule
    must be a category of the merged report, with n items; and the main table must have given
    categories of its own (those that are not the maximal deck's)."""
    printed = collections.Counter()
    for name, n in re.findall(r"^Rule (\S+): (\d+) error\(s\)", log, re.M):
        printed[name] += int(n)
    if not printed:
        raise DrcError(f"{where}: the sg13g2_maximal deck printed no rule counts")
    absent = sorted(set(printed) - set(cats))
    if absent:
        raise DrcError(f"{where}: rules of sg13g2_maximal missing from the report: {absent[:8]}"
                       f"{' ...' if len(absent) > 8 else ''} ({len(absent)} of {len(printed)})")
    differ = {r: (n, errors.get(r, 0)) for r, n in printed.items() if errors.get(r, 0) != n}
    if differ:
        raise DrcError(f"{where}: sg13g2_maximal printed other counts than the report holds "
                       f"(rule: printed, in report): {differ}")
    if not set(cats) - set(printed):
        raise DrcError(f"{where}: the report holds no category of the main table")

