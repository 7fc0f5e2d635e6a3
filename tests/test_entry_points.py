"""Every entry point fails the same way on a broken environment or an empty selection: exit 2,
one line `cellaudit <command>: error: ...`, no traceback, before any work is done."""
from __future__ import annotations

import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PY = sys.executable

# cellaudit subcommands: argv, and whether they need the kit (build does not)
COMMANDS = {
    "build": ["build", "--out", "{tmp}/b"],
    "signoff": ["signoff", "--build", "{tmp}/b"],
    "audit": ["audit", "--lef", "lib/splitclock_sc12t.lef", "--gds", "{tmp}/x.gds", "--out", "{tmp}/a"],
    "area": ["area", "--out", "{tmp}/area.md"],
    "liberty": ["liberty", "--build", "{tmp}/b"],
    "resim": ["resim", "--build", "{tmp}/b"],
}
# the tool each entry point needs first (removed from PATH in the missing-tool case)
TOOL_OF = {"signoff": "magic", "audit": "openroad", "liberty": "ngspice", "resim": "ngspice"}
EMPTY = {"build": ["build", "--out", "{tmp}/b", "--cells", "zzz*"],
         "signoff": ["signoff", "--build", "{tmp}/b", "--cells", "zzz*"],
         "liberty": ["liberty", "--build", "{tmp}/b", "--cells", "zzz*", "--out", "{tmp}/lib"]}
# make targets and the tool they need
MAKE_TARGETS = {"block": "openroad", "sweep": "ngspice", "dscrl-rc": "ngspice", "phase2": "ngspice",
                "liberty": "ngspice", "resim": "ngspice", "signoff": "netgen"}


def path_without(tool: str, tmp: Path) -> str:
    """A PATH of symlinks to every executable on PATH except `tool`."""
    d = tmp / f"path_without_{tool}"
    d.mkdir(exist_ok=True)
    for folder in os.environ["PATH"].split(os.pathsep):
        if not os.path.isdir(folder):
            continue
        for name in os.listdir(folder):
            src = os.path.join(folder, name)
            if name == tool or (d / name).exists() or not os.access(src, os.X_OK):
                continue
            os.symlink(src, d / name)
    return str(d)


def run(argv, tmp: Path, **env_over):
    env = dict(os.environ, PYTHONPATH=str(ROOT / "src"))
    env.update(env_over)
    argv = [a.format(tmp=tmp) for a in argv]
    return subprocess.run([PY, "-m", "cellaudit.cli", *argv], cwd=ROOT, env=env,
                          capture_output=True, text=True, timeout=120)


def one_line_error(proc, command: str, needle: str) -> None:
    assert proc.returncode == 2, (proc.returncode, proc.stdout, proc.stderr)
    lines = [l for l in proc.stderr.splitlines() if l.strip()]
    assert len(lines) == 1, proc.stderr
    assert lines[0].startswith(f"cellaudit {command}: error: "), lines[0]
    assert needle in lines[0], lines[0]
    assert "Traceback" not in proc.stderr + proc.stdout


@pytest.mark.parametrize("command", [c for c in COMMANDS if c not in ("build", "audit")])
def test_missing_pdk_root(command, tmp_path):
    one_line_error(run(COMMANDS[command], tmp_path, PDK_ROOT=str(tmp_path / "nokit")),
                   command, "sky130A")


def test_build_needs_no_kit(tmp_path):
    proc = run(["build", "--out", "{tmp}/b", "--cells", "inv_1"], tmp_path, PDK_ROOT=str(tmp_path))
    assert proc.returncode == 0, proc.stderr
    assert (tmp_path / "b/gds/splitclock_sc12t__inv_1.gds").is_file()


@pytest.mark.parametrize("command", sorted(TOOL_OF))
def test_missing_tool(command, tmp_path):
    tool = TOOL_OF[command]
    one_line_error(run(COMMANDS[command], tmp_path, PATH=path_without(tool, tmp_path)), command, tool)


@pytest.mark.parametrize("command", sorted(EMPTY))
def test_empty_selection(command, tmp_path):
    (tmp_path / "b" / "gds").mkdir(parents=True)
    one_line_error(run(EMPTY[command], tmp_path), command, "zzz*")


def test_debug_shows_the_traceback(tmp_path):
    proc = run(["--debug", *EMPTY["build"]], tmp_path)
    assert proc.returncode != 0 and "Traceback" in proc.stderr


@pytest.mark.parametrize("target", sorted(MAKE_TARGETS))
def test_make_target_checks_the_environment_first(target, tmp_path):
    tool = MAKE_TARGETS[target]
    for over, needle in (({"PDK_ROOT": str(tmp_path / "nokit")}, "sky130A"),
                         ({"PATH": path_without(tool, tmp_path)}, tool)):
        env = dict(os.environ, **over)
        # BUILD elsewhere: a failure here must not have started any work in build/
        proc = subprocess.run(["make", "-s", target, f"BUILD={tmp_path}/build", f"PDK_ROOT={env['PDK_ROOT']}"],
                              cwd=ROOT, env=env, capture_output=True, text=True, timeout=120)
        ours = [l for l in proc.stderr.splitlines() if l.startswith("cellaudit ")]
        assert proc.returncode != 0 and len(ours) == 1 and needle in ours[0], proc.stderr
        assert "Traceback" not in proc.stderr
        assert not (tmp_path / "build").exists(), "work started before the environment check"


def test_python_version_is_the_declared_one():
    """pyproject declares the Python versions we support; the suite runs on one of them."""
    import re
    import tomllib
    spec = tomllib.loads((ROOT / "pyproject.toml").read_text())["project"]["requires-python"]
    lo = re.search(r">=(\d+)\.(\d+)", spec).groups()
    hi = re.search(r"<(\d+)\.(\d+)", spec).groups()
    assert tuple(map(int, lo)) <= sys.version_info[:2] < tuple(map(int, hi)), (spec, sys.version)


def test_readme_names_every_tool_the_project_calls():
    """The README's tool table, cellaudit.env.TOOLS and the executables our wrappers start agree."""
    import re
    from cellaudit import env
    readme = (ROOT / "README.md").read_text()
    table = readme.split("<!-- tools:", 1)[1].split("```", 1)[0]
    listed = {m.group(1) for m in re.finditer(r"^\| (\w+) \| [^|]+ \| [^|]+ \|$", table, re.M)} - {"tool"}
    assert listed == set(env.TOOLS), (listed ^ set(env.TOOLS))
    started = set()
    for py in (ROOT / "src/cellaudit").rglob("*.py"):
        for m in re.finditer(r'run_tool\(\s*[\w"]+,\s*\[\s*"([\w.-]+)"', py.read_text()):
            started.add(m.group(1))
    started -= {"vvp", "yosys-abc", "make"}   # Icarus' runtime and ABC, installed with iverilog and
    # yosys; make, which runs every entry point (and ORFS, under $FLOW_HOME)
    assert started and started <= set(env.TOOLS), started - set(env.TOOLS)
    assert set(env.NEEDS["test"]) - {"pdk", "flow"} == set(env.TOOLS)
