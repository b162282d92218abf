"""The kit's KLayout DRC (run_drc.py --no_density) on one GDS; errors counted per rule from the lyrdb."""
import collections
import os
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

import klayout.rdb as rdb

from nutile.pdk import kit


@dataclass
class DrcResult:
    gds: str
    errors: dict          # rule -> count
    rundir: str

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
    1 when cells run in parallel processes. A KLayout crash (no report written) is retried once;
    a report with violations never is."""
    try:
        return _run_drc(gds, rundir, topcell, threads)
    except _NoReport:
        return _run_drc(gds, rundir, topcell, threads)


class _NoReport(RuntimeError):
    pass


def _run_drc(gds, rundir, topcell, threads) -> DrcResult:
    gds, rundir = Path(gds).resolve(), Path(rundir).resolve()
    rundir.mkdir(parents=True, exist_ok=True)
    for old in rundir.glob("*.lyrdb"):
        old.unlink()
    cmd = [kit_python(), str(kit("libs.tech", "klayout", "tech", "drc", "run_drc.py")),
           f"--path={gds}", f"--run_dir={rundir}", "--no_density", f"--density_thr={threads}"]
    if topcell:
        cmd.append(f"--topcell={topcell}")
    p = subprocess.run(cmd, capture_output=True, text=True)
    (rundir / "run_drc.log").write_text(p.stdout + p.stderr)
    dbs = sorted(rundir.glob("*_full.lyrdb"))
    if not dbs:
        tail = "\n".join((p.stdout + p.stderr).strip().splitlines()[-3:])
        raise _NoReport(f"DRC of {gds.name} wrote no report (rc {p.returncode}); see {rundir}/run_drc.log\n{tail}")
    return DrcResult(str(gds), count(dbs[0]), str(rundir))


def count(lyrdb: Path) -> dict:
    db = rdb.ReportDatabase("")
    db.load(str(lyrdb))
    cnt = collections.Counter()
    for it in db.each_item():
        cnt[db.category_by_id(it.category_id()).name()] += 1
    return dict(sorted(cnt.items()))
