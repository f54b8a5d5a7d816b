"""Steps shared by the command benches"""

import re
import subprocess
import sys


def run_script(bench, script):
    """Run one of a bench's scripts and return what it printed."""
    print(f"{bench}: running {script}", file=sys.stderr, flush=True)
    result = subprocess.run([sys.executable, script], capture_output=True, text=True)
    sys.stderr.write(result.stderr)
    if result.returncode:
        sys.stderr.write(result.stdout)
        raise SystemExit(f"{bench}: {script} failed")
    return result.stdout


def printed_figure(bench, text, name):
    """The last value printed as 'name = number'."""
    found = re.findall(rf"^{name} = ([-+0-9.eE]+)$", text, re.MULTILINE)
    if not found:
        raise SystemExit(f"{bench}: no {name} printed")
    return float(found[-1])
