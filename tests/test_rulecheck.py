import re
import subprocess
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).parent / "cases"))
import rulecheck_cases  # noqa: E402

SCRIPT = Path(__file__).resolve().parents[1] / "layout" / "rulecheck.py"
RULE_LINE = re.compile(r"^(lu_b|wide_metal \S+) (\S+): .*\b(\d+) violations?$")
KIT_RULES = {"LU.b", "TM2.bR"} | {f"M{number}.{letter}" for number in range(1, 6) for letter in "ef"}


def run(*paths):
    result = subprocess.run(
        [sys.executable, str(SCRIPT), *map(str, paths)], capture_output=True, text=True, timeout=120
    )
    return result.returncode, result.stdout + result.stderr


def counts(output):
    found = {}
    for line in output.splitlines():
        match = RULE_LINE.match(line)
        if match:
            found[match.group(2)] = int(match.group(3))
    return found


@pytest.mark.parametrize("name", sorted(rulecheck_cases.CASES))
def test_case(tmp_path, name):
    draw, broken = rulecheck_cases.CASES[name]
    path = tmp_path / f"{name}.gds"
    draw(path)
    code, output = run(path)

    found = counts(output)
    assert set(found) == KIT_RULES, output
    if broken is None:
        assert code == 0, output
        assert not any(found.values()), output
        assert "rulecheck: PASS" in output
    else:
        assert code == 1, output
        assert found[broken] > 0, output
        assert not any(count for rule, count in found.items() if rule != broken), output
        assert "rulecheck: FAIL" in output


def test_latchup_figure(tmp_path):
    path = tmp_path / "lu_b_pass.gds"
    rulecheck_cases.lu_b_pass(path)
    code, output = run(path)
    worst = float(re.search(r"worst distance ([\d.]+) um", output).group(1))

    # far corner of the diagonal box is 13.5 * sqrt(2) = 19.09 um from the tie
    assert 19.09 <= worst <= 19.3, output


def test_violation_place(tmp_path):
    path = tmp_path / "Metal2_e_break.gds"
    rulecheck_cases.wide_e_break(path, "Metal2")
    code, output = run(path)
    assert "closest 0.220 um" in output
    assert re.search(r"^  at \(\d+\.\d+, 11\.\d+\) um$", output, re.MULTILINE), output


def test_missing_file(tmp_path):
    code, output = run(tmp_path / "missing.gds")
    assert code not in (0, 1), output
    assert "cannot check" in output


@pytest.mark.parametrize("name", sorted(rulecheck_cases.UNCHECKABLE))
def test_uncheckable(tmp_path, name):
    path = tmp_path / f"{name}.gds"
    rulecheck_cases.UNCHECKABLE[name](path)
    code, output = run(path)
    assert code not in (0, 1), output
    assert "cannot check" in output
    assert "PASS" not in output


def test_several_files(tmp_path):
    clean, broken, missing = tmp_path / "clean.gds", tmp_path / "broken.gds", tmp_path / "missing.gds"
    rulecheck_cases.lu_b_pass(clean)
    rulecheck_cases.wide_e_break(broken, "Metal2")

    code, output = run(clean, clean)
    assert code == 0, output
    assert output.count("rulecheck: PASS (") == 2, output
    assert output.rstrip().endswith("rulecheck: PASS, 2 of 2 layouts pass"), output

    code, output = run(clean, broken)
    assert code == 1, output
    assert output.rstrip().endswith("rulecheck: FAIL, 1 of 2 layouts pass"), output

    # a layout that cannot be checked is never outweighed by ones that pass
    code, output = run(broken, missing, clean)
    assert code not in (0, 1), output
    assert output.rstrip().endswith("rulecheck: ERROR, 1 of 3 layouts pass"), output
