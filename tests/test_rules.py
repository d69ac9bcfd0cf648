"""Own rule check tests"""

import re
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "tests" / "cases"))
import rule_layouts  # noqa: E402


# Both scripts run in KLayout's own Python, as the rules target does.
KLAYOUT = shutil.which("klayout")


def klayout(script, **variables):
    assert KLAYOUT, "klayout is not on the PATH"
    command = [KLAYOUT, "-b", "-r", str(script)]
    for name, value in variables.items():
        command += ["-rd", f"{name}={value}"]
    return subprocess.run(command, cwd=ROOT, capture_output=True, text=True)


@pytest.fixture(scope="session")
def layouts(tmp_path_factory):
    """Draw the cases once a session, since no GDS is committed."""
    folder = tmp_path_factory.mktemp("rule_layouts")
    result = klayout(ROOT / "tests" / "cases" / "rule_layouts.py", folder=folder)
    print(result.stdout, result.stderr)
    assert result.returncode == 0
    paths = {name: folder / f"{name}.gds" for name in rule_layouts.EXPECTED}
    assert all(path.is_file() for path in paths.values())
    return paths


def run_rules(path):
    result = klayout(ROOT / "layout" / "rules.py", gds=path)
    print(result.stdout, result.stderr)
    return result


def failed_rules(result):
    found = re.search(r"^rules: FAIL: (.*)$", result.stdout, re.M)
    return set(found[1].split(", ")) if found else set()


@pytest.mark.parametrize("name", sorted(rule_layouts.EXPECTED))
def test_case(layouts, name):
    result = run_rules(layouts[name])
    expected = rule_layouts.EXPECTED[name]
    assert failed_rules(result) == expected
    assert result.returncode == (1 if expected else 0)
    if not expected:
        assert "rules: all rules pass" in result.stdout


def test_reports_the_farthest_active(layouts):
    result = run_rules(layouts["tie_near"])
    distance = float(re.search(r"farthest N\+ active point ([\d.]+) um", result.stdout)[1])
    assert distance == pytest.approx(19.5, abs=0.06)


def test_reports_the_nearest_space(layouts):
    result = run_rules(layouts["metal2_at_limit"])
    assert re.search(r"Mx\.e: .*nearest 0\.240 um on Metal2", result.stdout)


def test_missing_layout(tmp_path):
    result = run_rules(tmp_path / "nothing.gds")
    assert result.returncode != 0
    assert "does not exist" in result.stdout + result.stderr


def test_unreadable_layout(tmp_path):
    path = tmp_path / "broken.gds"
    path.write_bytes(b"this is no stream file\n")
    result = run_rules(path)
    assert result.returncode != 0
    assert "can't be read" in result.stdout + result.stderr
