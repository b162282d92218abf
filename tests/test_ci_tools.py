"""The CI's tool gate: .ci/check-tools says one line per missing tool and fails, or one summary line
and passes; .ci/install-debian asks apt-get for the missing Debian packages only and says when it
cannot; .ci/run stops before the tests when a tool is missing, runs with an empty HOME, prints the
unmet targets whether the tests passed or failed and exits with the tests' status.

Every case runs with HOME set to a fresh empty folder, as CI does."""
import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from nutile.pdk import KIT, KIT_FILES

ROOT = Path(__file__).resolve().parents[1]
CHECK = ROOT / ".ci" / "check-tools"
INSTALL = ROOT / ".ci" / "install-debian"
RUN = ROOT / ".ci" / "run"

# every command .ci/check-tools checks, and bash (its #!/usr/bin/env bash looks bash up on PATH)
TOOLS = ["ngspice", "magic", "klayout", "iverilog", "vvp", "yosys", "openroad", "sta",
         "patch", "git", "make", "time"]


def _env(tmp_path, **changes):
    home = tmp_path / "home"
    home.mkdir(exist_ok=True)
    env = dict(os.environ, HOME=str(home))
    for k, v in changes.items():
        if v is None:
            env.pop(k, None)
        else:
            env[k] = str(v)
    return env


def check(env):
    """(exit code, lines) of .ci/check-tools; every line it prints is its own."""
    p = subprocess.run(["bash", str(CHECK)], env=env, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    lines = (p.stdout + p.stderr).splitlines()
    assert all(l.startswith("check-tools: ") for l in lines), p.stdout + p.stderr
    return p.returncode, lines


def missing_lines(env):
    rc, lines = check(env)
    assert rc == 1, lines
    assert not any(l.startswith("check-tools: all ") for l in lines), lines
    return lines


def _python3():
    """The interpreter `python3` on the test's PATH runs (a pyenv shim resolved), by its path."""
    return subprocess.run(["python3", "-c", "import sys; print(sys.executable)"], capture_output=True,
                          text=True, check=True).stdout.strip()


def _python312():
    return subprocess.run([_python3(), str(ROOT / "nutile" / "tools" / "findpy.py")], capture_output=True,
                          text=True, check=True).stdout.strip()


def bin_dir(tmp_path, commands, extra=None):
    """A folder of symlinks to the named commands (as found on the test's PATH) plus `extra`
    {name: target}, to be the whole PATH."""
    d = tmp_path / "bin"
    d.mkdir()
    for c in commands:
        real = shutil.which(c)
        assert real, f"{c} is not on PATH"
        (d / c).symlink_to(real)
    for name, target in (extra or {}).items():
        (d / name).symlink_to(target)
    return d


def test_all_there(tmp_path):
    rc, lines = check(_env(tmp_path))
    assert rc == 0 and len(lines) == 1 and lines[0].startswith("check-tools: all "), lines
    for t in TOOLS + ["FLOW_HOME=", "PDK_ROOT=", "python3 3.", "Python 3.12 "]:
        assert t in lines[0], (t, lines)


def test_flow_home_unset(tmp_path):
    assert missing_lines(_env(tmp_path, FLOW_HOME=None)) == [
        "check-tools: FLOW_HOME not set (point it at OpenROAD-flow-scripts' flow folder, e.g. /opt/orfs/flow)"]


def test_flow_home_without_platform(tmp_path):
    fh = tmp_path / "flow"
    fh.mkdir()
    (fh / "Makefile").write_text("all:\n")
    (fh / "platforms" / "nokit").mkdir(parents=True)
    assert missing_lines(_env(tmp_path, FLOW_HOME=fh)) == [
        f"check-tools: FLOW_HOME={fh} holds no platforms/{KIT} "
        f"(OpenROAD-flow-scripts without the {KIT} platform)"]


def test_ngspice_off_path(tmp_path):
    """PATH holds every checked command but ngspice: exactly the ngspice line."""
    d = bin_dir(tmp_path, [t for t in TOOLS if t != "ngspice"] + ["bash"], {"python3": _python3()})
    env = _env(tmp_path, PATH=d, NUTILE_PYTHON312=_python312())
    assert missing_lines(env) == [
        "check-tools: ngspice not on PATH (the SPICE simulator every bench runs; "
        "install ngspice (with the kit's OSDI models) on PATH)"]


def test_bare_path_is_enough(tmp_path):
    """The same PATH with ngspice too passes: check-tools needs nothing else on PATH."""
    d = bin_dir(tmp_path, TOOLS + ["bash"], {"python3": _python3()})
    rc, lines = check(_env(tmp_path, PATH=d, NUTILE_PYTHON312=_python312()))
    assert rc == 0 and len(lines) == 1 and lines[0].startswith("check-tools: all "), lines


def test_pdk_root_empty(tmp_path):
    empty = tmp_path / "pdk"
    empty.mkdir()
    assert missing_lines(_env(tmp_path, PDK_ROOT=empty)) == [
        f"check-tools: PDK_ROOT={empty} holds no {KIT} folder (install the IHP open PDK there, "
        "or point PDK_ROOT at it)"]


def test_pdk_root_unset(tmp_path):
    assert missing_lines(_env(tmp_path, PDK_ROOT=None)) == [
        f"check-tools: PDK_ROOT not set (point it at the folder that holds the {KIT} kit, e.g. /opt/pdk)"]


# the first and last entries, and a folder entry (the device PCells)
@pytest.mark.parametrize("gone", [KIT_FILES[0], "libs.tech/klayout/python", KIT_FILES[-1]])
def test_pdk_one_kit_file_missing(tmp_path, gone):
    """A kit folder holding every file of KIT_FILES (links into the real kit) but one: that one named."""
    assert gone in KIT_FILES
    real = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / KIT
    pdk = tmp_path / "pdk"
    for f in KIT_FILES:
        if f != gone:
            (pdk / KIT / f).parent.mkdir(parents=True, exist_ok=True)
            (pdk / KIT / f).symlink_to(real / f)
    assert missing_lines(_env(tmp_path, PDK_ROOT=pdk)) == [
        f"check-tools: PDK_ROOT={pdk}: {KIT} has no {gone} (a file nutile reads; the kit is partial or another kit)"]


def test_python312_wrong(tmp_path):
    """NUTILE_PYTHON312 naming a Python that is not 3.12 (the venv's, 3.11) is refused, not passed over."""
    exe = sys.executable
    assert sys.version_info[:2] != (3, 12)
    assert missing_lines(_env(tmp_path, NUTILE_PYTHON312=exe)) == [
        f"check-tools: no Python 3.12 for klayout-pex (NUTILE_PYTHON312={exe} is not a working Python 3.12 "
        "with venv); install one (python3.12 on PATH, pyenv, /usr/bin, /opt) or set NUTILE_PYTHON312"]


def test_python_exe_without_klayout(tmp_path):
    exe = "/bin/false"
    assert missing_lines(_env(tmp_path, PYTHON_EXE=exe)) == [
        f"check-tools: PYTHON_EXE={exe} cannot import klayout.db (the kit's DRC/LVS scripts run under it; "
        "point it at a Python with the klayout module, or unset it to use the venv's)"]


def test_two_missing_two_lines(tmp_path):
    """Every missing item is checked and said, not only the first."""
    lines = missing_lines(_env(tmp_path, FLOW_HOME=None, PDK_ROOT=None))
    assert [l.split()[1] for l in lines] == ["FLOW_HOME", "PDK_ROOT"], lines


# .ci/install-debian: a fake apt-get on a PATH without patch records what it is asked for

def _fake_apt(tmp_path, rc):
    log = tmp_path / "apt.args"
    fake = tmp_path / "apt-get"
    fake.write_text(f'#!/bin/bash\necho "$@" >> {log}\n'
                    + ('[[ $1 == install ]] && { echo "E: Unable to locate package patch"; exit 100; }\n' if rc else "")
                    + "exit 0\n")
    fake.chmod(0o755)
    return fake, log


def _install(tmp_path, apt_rc):
    fake, log = _fake_apt(tmp_path, apt_rc)
    d = bin_dir(tmp_path, ["bash", "git", "make", "time"], {"apt-get": fake})   # no patch, no python3
    p = subprocess.run(["bash", str(INSTALL)], env=_env(tmp_path, PATH=d), capture_output=True, text=True,
                       timeout=60, stdin=subprocess.DEVNULL)
    return p, (log.read_text().splitlines() if log.exists() else [])


def test_install_asks_only_for_the_missing(tmp_path):
    p, calls = _install(tmp_path, 0)
    assert p.returncode == 0, p.stdout + p.stderr
    assert calls == ["update -q", "install -y -q --no-install-recommends patch"], calls
    assert "install-debian: installed patch" in p.stdout.splitlines()


def test_install_says_when_apt_cannot(tmp_path):
    p, calls = _install(tmp_path, 100)
    assert p.returncode == 1
    assert p.stdout.splitlines()[-1] == \
        "install-debian: apt-get could not install patch: E: Unable to locate package patch", p.stdout


def test_install_nothing_missing(tmp_path):
    fake, log = _fake_apt(tmp_path, 0)
    d = bin_dir(tmp_path, ["bash", "patch", "git", "make", "time"], {"apt-get": fake})
    p = subprocess.run(["bash", str(INSTALL)], env=_env(tmp_path, PATH=d), capture_output=True, text=True,
                       timeout=60, stdin=subprocess.DEVNULL)
    assert p.returncode == 0 and not log.exists(), p.stdout
    assert p.stdout.splitlines() == ["install-debian: none missing (patch git make time found)"]


# .ci/run on a copy of the repo's CI files, with a stand-in `make` first on PATH and a stand-in
# .venv/bin/nutile: the order of steps, the empty HOME and the exit status

def _ci_copy(tmp_path, make_rc, targets_rc):
    repo = tmp_path / "repo"
    for f in [".ci/run", ".ci/check-tools", ".ci/install-debian", "nutile/__init__.py", "nutile/pdk.py",
              "nutile/tools/findpy.py"]:
        (repo / f).parent.mkdir(parents=True, exist_ok=True)
        shutil.copy2(ROOT / f, repo / f)
    rec = tmp_path / "steps"
    stub = tmp_path / "stub"
    stub.mkdir()
    (stub / "make").write_text(
        "#!/bin/bash\n"
        f'echo "make $* home=[$(ls -A "$HOME")] addopts=[$PYTEST_ADDOPTS]" >> {rec}\nexit {make_rc}\n')
    nutile = repo / ".venv" / "bin" / "nutile"
    nutile.parent.mkdir(parents=True)
    nutile.write_text(f'#!/bin/bash\necho "nutile $*" >> {rec}\necho "stand-in table"\nexit {targets_rc}\n')
    for f in (stub / "make", nutile):
        f.chmod(0o755)
    return repo, stub, rec


def _ci(tmp_path, make_rc, targets_rc, **env):
    repo, stub, rec = _ci_copy(tmp_path, make_rc, targets_rc)
    # PYTEST_ADDOPTS of an enclosing CI run (which adds --durations=25 itself) must not leak in
    e = _env(tmp_path, PATH=f"{stub}:{os.environ['PATH']}", PYTEST_ADDOPTS=None, **env)
    p = subprocess.run(["bash", str(repo / ".ci" / "run")], env=e, capture_output=True, text=True, timeout=120,
                       stdin=subprocess.DEVNULL)
    return p, (rec.read_text().splitlines() if rec.exists() else [])


@pytest.mark.parametrize("make_rc,targets_rc,want", [(0, 0, 0), (2, 0, 2), (0, 3, 1), (2, 3, 2)])
def test_ci_run_status(tmp_path, make_rc, targets_rc, want):
    p, steps = _ci(tmp_path, make_rc, targets_rc)
    assert p.returncode == want, p.stdout + p.stderr
    assert steps == ["make test home=[] addopts=[ --durations=25]", "nutile targets"], steps
    out = p.stdout.splitlines()
    assert any(l.startswith("check-tools: all ") for l in out)
    assert "stand-in table" in out
    assert any(l.startswith("ci: ") and l.endswith(" s") for l in out)
    said = any("the list of unmet targets could not be printed" in l for l in out)
    assert said == (targets_rc != 0), out


def test_ci_run_stops_before_tests(tmp_path):
    p, steps = _ci(tmp_path, 0, 0, FLOW_HOME=tmp_path / "nowhere")
    assert p.returncode == 1 and steps == [], (p.stdout, steps)
    assert f"check-tools: FLOW_HOME={tmp_path / 'nowhere'} is not a folder " \
           "(point it at OpenROAD-flow-scripts' flow folder)" in p.stdout.splitlines()
    assert p.stdout.splitlines()[-1] == "ci: tools missing (lines above): no test was run"
