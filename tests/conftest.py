"""Session-wide rules of the test suite.

- The environment (tools, $PDK_ROOT) is checked once at the start: a missing piece stops the run
  with one line naming it (cellaudit.env), so CI turns red instead of skipping.
- Nothing is skipped: a test carrying a skip marker (conditional or not), or one that skips
  itself at run time, fails.
- Each test's CPU time (this process and the tools it waited for, setup to teardown) goes into
  the JUnit XML as the property cpu_s: wall times on a shared machine are noisy, CPU time is not.
- Artifacts are made once a session here, in background worker processes (tests/background.py)
  started as soon as the tests that read them are collected, while the other tests run: the
  session's one characterisation (tests/liberty_session.py: the Liberty sample and every DSCRL
  cell at the typical corner, no cache) and the routed blocks; the tests that read them run
  last.
"""
from __future__ import annotations

import shutil

import pytest

import background
from cellaudit import env
from cellaudit.errors import CellAuditError
from cellaudit.tech import ROOT

BUILD = ROOT / "build"
LIB_GDS = BUILD / "gds" / "splitclock_sc12t.gds"
BLOCKS = BUILD / "pytest_blocks"
LANES = background.Lanes(BUILD / "pytest_background")


def _our_block(name: str):
    """Our block flow (cellaudit.block.run, OpenROAD) in build/pytest_blocks/<block>, routed from
    source every session."""
    from cellaudit.block import run
    if not LIB_GDS.is_file():
        raise CellAuditError(f"{LIB_GDS} missing: run `make cells` first")
    build = BLOCKS / name
    shutil.rmtree(build, ignore_errors=True)
    (build / "gds").mkdir(parents=True)
    shutil.copy(LIB_GDS, build / "gds" / LIB_GDS.name)
    return run.run_block, (name, build), {"timeout": 3600}


def _orfs_block(name: str):
    """ORFS and the sign-off of flow/real (cellaudit.realblock.run) in build/real_blocks/<block>."""
    from cellaudit.realblock import run
    return run.run_block, (name, BUILD), {"timeout": 3600, "num_cores": 2}


def _hd_adder4():
    """adder4 on sky130_fd_sc_hd through ORFS (cellaudit.dscrl_map.energy) in
    build/pytest_blocks/hd_adder4."""
    from cellaudit.dscrl_map import energy
    return energy.run_hd, ("adder4", BLOCKS / "hd_adder4", 32, 0.01, 1800), {}


def _liberty_session():
    """tests/liberty_session.py in build/pytest_liberty, on two engine workers."""
    import liberty_session
    return liberty_session.characterise, (BUILD, BUILD / "pytest_liberty"), {}


# session fixture: (lane, job, its function and arguments, what it is). A lane a block of our
# flow; one lane for the ORFS runs (those of flow/real write the ORFS platform files in
# build/real_blocks). Each fixture gives a function that waits for its job and returns the
# job's result (run_block's summary, run_hd's results directory) or raises the job's error.
BACKGROUND = {
    "liberty_session": ("liberty", "liberty", _liberty_session,
                        "the Liberty sample at its corners and every DSCRL cell at the typical corner, "
                        "characterised afresh (tests/liberty_session.py)"),
    "allcells_block": ("allcells", "allcells", lambda: _our_block("allcells"),
                       "the allcells block (every cell, DSCRL cells on both phases), as `make block`"),
    "adder4_block": ("adder4", "adder4", lambda: _our_block("adder4"),
                     "adder4 mapped, routed and signed off from source, as `make block`"),
    "gcd_sc12t_block": ("orfs", "gcd_sc12t", lambda: _orfs_block("gcd_sc12t"),
                        "gcd on splitclock_sc12t: ORFS to the end and the sign-off"),
    "counter16_sc12t_block": ("orfs", "counter16_sc12t", lambda: _orfs_block("counter16_sc12t"),
                              "counter16 on splitclock_sc12t: ORFS, sign-off, 1000 RTL cycles"),
    "gcd_hd_block": ("orfs", "gcd_hd", lambda: _orfs_block("gcd_hd"),
                     "gcd on ORFS's sky130hd through the same flow and our sign-off"),
    "hd_adder4_orfs": ("orfs", "hd_adder4", _hd_adder4, "adder4 on sky130_fd_sc_hd through ORFS"),
}


def pytest_sessionstart(session):
    try:
        env.require("test")
    except CellAuditError as exc:
        pytest.exit(f"cellaudit test: error: {exc}", returncode=2)


@pytest.hookimpl(trylast=True)
def pytest_collection_modifyitems(session, config, items):
    # the tests that read a background artifact last (in their order), every other test first;
    # the module-scoped fixtures of a module are used by one of the two groups only (a fixture
    # used by both would be set up twice)
    waits = {i.nodeid for i in items if set(getattr(i, "fixturenames", ())) & set(BACKGROUND)}
    items[:] = [i for i in items if i.nodeid not in waits] + [i for i in items if i.nodeid in waits]
    for item in items:
        for mark in item.iter_markers():
            if mark.name.startswith("skip"):     # both skip markers pytest knows
                item.add_marker(pytest.mark.usefixtures("_refuse_skip_marker"))
                break


@pytest.fixture
def _refuse_skip_marker(request):
    pytest.fail(f"{request.node.nodeid}: marked skip: a missing tool or input must fail, "
                "not skip (a figure short of its goal goes to UNMET.md)")


@pytest.hookimpl(hookwrapper=True)
def pytest_runtestloop(session):
    """Start the background jobs the tests about to run read, in the order they read them (not
    for --collect-only or --fixtures, which run no test)."""
    if not session.config.option.collectonly:
        _start_background(session)
    yield


def _start_background(session):
    used = [f for item in session.items for f in getattr(item, "fixturenames", ()) if f in BACKGROUND]
    for fixture in dict.fromkeys(used):
        lane, name, job, _ = BACKGROUND[fixture]
        try:
            fn, args, kwargs = job()
        except CellAuditError as exc:
            LANES.refuse(name, exc)
            continue
        LANES.add(lane, name, fn, *args, **kwargs)
    LANES.start()


def pytest_sessionfinish(session, exitstatus):
    LANES.stop()


# Lines tests add to the end of the run's output (the fixture summary_lines), e.g. the LVS damage
# table's totals.
SUMMARY: list[str] = []


@pytest.fixture(scope="session")
def summary_lines() -> list[str]:
    """A list; each line appended is printed at the end of the run."""
    return SUMMARY


def pytest_terminal_summary(terminalreporter):
    for line in SUMMARY:
        terminalreporter.write_line(line)
    if LANES.done:
        terminalreporter.write_line("background jobs: " + "; ".join(LANES.summary()))


def _waiter_fixture(fixture: str):
    def waiter():
        return lambda: LANES.result(BACKGROUND[fixture][1])
    waiter.__doc__ = f"A function returning {BACKGROUND[fixture][3]} (made in the background)."
    return pytest.fixture(scope="session", name=fixture)(waiter)


globals().update({f: _waiter_fixture(f) for f in BACKGROUND})


def _cpu_seconds() -> float:
    """This process, the tools it waited for, and the background jobs whose results it read."""
    return background.cpu_seconds() + LANES.consumed_cpu


@pytest.hookimpl(tryfirst=True)
def pytest_runtest_setup(item):
    item._cpu_start = _cpu_seconds()


@pytest.hookimpl(hookwrapper=True)
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if call.when == "teardown" and hasattr(item, "_cpu_start"):
        rep.user_properties.append(("cpu_s", f"{_cpu_seconds() - item._cpu_start:.1f}"))
    if rep.skipped and not hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped ({rep.longrepr}): nothing may be skipped"


@pytest.fixture(scope="session")
def dscrl_typical_lib(liberty_session):
    """The DSCRL cells characterised afresh at the typical corner (the session's one
    characterisation, liberty_session), one Liberty: read by tests/test_dscrl_liberty.py and
    tests/test_dscrl_energy_agreement.py. The other shipped corners are read from the committed
    lib/*.lib (input keys: tests/test_liberty.py; one arc per cell re-simulated at a corner in
    turn: tests/test_dscrl_liberty.py)."""
    return liberty_session()["dscrl_lib"]
