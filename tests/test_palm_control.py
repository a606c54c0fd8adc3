import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
SUMMARY = re.compile(r"^(\d+) passed, (\d+) failed$")


def test_palm_control(tmp_path):
    assert shutil.which("iverilog") and shutil.which("vvp"), "iverilog and vvp must be on PATH"

    image = tmp_path / "palm_control_tb.vvp"
    subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image),
                    str(ROOT / "rtl" / "palm_control.sv"),
                    str(ROOT / "tests" / "rtl" / "palm_control_tb.sv")],
                   check=True, capture_output=True, text=True)
    result = subprocess.run(["vvp", "-n", str(image)], cwd=tmp_path,
                            capture_output=True, text=True, timeout=300)
    lines = result.stdout.splitlines()

    cases = [line for line in lines if line.startswith(("PASS ", "FAIL "))]
    failures = [line for line in cases if line.startswith("FAIL ")]
    summaries = [SUMMARY.match(line) for line in lines if SUMMARY.match(line)]
    assert summaries, "summary line missing:\n" + result.stdout + result.stderr

    passed, failed = (int(value) for value in summaries[-1].groups())
    assert failed == 0 and not failures, "\n".join(failures)
    assert passed == len(cases), f"{passed} passed reported, {len(cases)} case lines printed"
