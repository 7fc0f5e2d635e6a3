"""Session-wide rules of the test suite.

- The environment (tools, $PDK_ROOT) is checked once at the start: a missing piece stops the run
  with one line naming it (cellaudit.env), so CI turns red instead of skipping.
- Nothing is skipped: a test carrying a skip marker (conditional or not), or one that skips
  itself at run time, fails.
"""
from __future__ import annotations

import pytest

from cellaudit import env
from cellaudit.errors import CellAuditError


def pytest_sessionstart(session):
    try:
        env.require("test")
    except CellAuditError as exc:
        pytest.exit(f"cellaudit test: error: {exc}", returncode=2)


def pytest_collection_modifyitems(session, config, items):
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
def pytest_runtest_makereport(item, call):
    outcome = yield
    rep = outcome.get_result()
    if rep.skipped and not hasattr(rep, "wasxfail"):
        rep.outcome = "failed"
        rep.longrepr = f"{item.nodeid}: skipped ({rep.longrepr}): nothing may be skipped"
