"""Logic developer testbench in Icarus"""

import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]


def test_logic_testbench_passes():
    print("running make -C logic check")
    result = subprocess.run(["make", "-s", "-C", str(ROOT / "logic"), "check"],
                            capture_output=True, text=True, timeout=600)
    print(result.stdout[-2000:])
    assert result.returncode == 0, result.stderr
    summary = re.search(r"logic_tb passed = (\d+) failed = (\d+)", result.stdout)
    assert summary, "the testbench printed no summary line"
    passed, failed = map(int, summary.groups())
    assert passed > 0
    assert failed == 0
