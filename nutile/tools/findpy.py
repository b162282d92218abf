"""Find a Python 3.12 interpreter for klayout-pex (served for Python 3.12 only).

Searched in this order, each candidate run to confirm it is 3.12 and has `venv`:
$NUTILE_PYTHON312 (if set, it is the only candidate: a wrong value is an error, not a fallback),
`python3.12` on PATH, $PYENV_ROOT/versions/3.12*/bin/python, $HOME/.pyenv/versions/3.12*,
/root/.pyenv/versions/3.12*, /usr/local/bin/python3.12, /usr/bin/python3.12, /opt/*/bin/python3.12.

    python3 nutile/tools/findpy.py      # prints the interpreter's path, or exits 1 saying why

Imports nothing of nutile: `.ci/check-tools` runs it with the system's python3.
"""
import glob
import os
import shutil
import subprocess
import sys

WANT = (3, 12)


def _is_312(exe: str) -> bool:
    try:
        r = subprocess.run([exe, "-c", "import sys, venv; print(sys.version_info[0], sys.version_info[1])"],
                           capture_output=True, text=True, timeout=60)
    except (OSError, subprocess.TimeoutExpired):
        return False
    return r.returncode == 0 and r.stdout.split() == [str(WANT[0]), str(WANT[1])]


def candidates(env=None) -> list[str]:
    env = os.environ if env is None else env
    if env.get("NUTILE_PYTHON312"):
        return [env["NUTILE_PYTHON312"]]
    out = []
    on_path = shutil.which("python3.12", path=env.get("PATH"))
    if on_path:
        out.append(on_path)
    roots = [env.get("PYENV_ROOT"), env.get("HOME") and os.path.join(env["HOME"], ".pyenv"), "/root/.pyenv"]
    for r in roots:
        if r:
            out += sorted(glob.glob(os.path.join(r, "versions", "3.12*", "bin", "python")), reverse=True)
    out += ["/usr/local/bin/python3.12", "/usr/bin/python3.12"]
    out += sorted(glob.glob("/opt/*/bin/python3.12"))
    seen, uniq = set(), []
    for c in out:
        if c not in seen and os.path.exists(c):
            seen.add(c)
            uniq.append(c)
    return uniq


def find_python312(env=None) -> str:
    """Path of a working Python 3.12; raises LookupError naming what was tried."""
    env = os.environ if env is None else env
    tried = candidates(env)
    for exe in tried:
        if _is_312(exe):
            return exe
    if env.get("NUTILE_PYTHON312"):
        raise LookupError(f"NUTILE_PYTHON312={env['NUTILE_PYTHON312']} is not a working Python 3.12 with venv")
    raise LookupError("no Python 3.12 with venv found (tried: " + (", ".join(tried) or "no candidate exists")
                      + "); set NUTILE_PYTHON312")


if __name__ == "__main__":
    try:
        print(find_python312())
    except LookupError as e:
        print(f"findpy: {e}", file=sys.stderr)
        sys.exit(1)
