# =============================================================================
# support.py  shared helpers of the measurement tests
# =============================================================================

import subprocess
import sys
from pathlib import Path

ROOT    = Path(__file__).resolve().parents[1]
CASES   = ROOT / "tests" / "cases"
MEASURE = ROOT / "benches" / "measure.py"

sys.path.insert(0, str(MEASURE.parent))


def run_cli(*arguments):
    return subprocess.run([sys.executable, str(MEASURE), *map(str, arguments)],
                          capture_output=True, text=True, timeout=60)


def figures(stdout):
    result = {}
    for line in stdout.splitlines():
        name, equals, value = line.partition(" = ")
        assert equals, f"unparsed line {line!r}"
        result[name] = float(value)
    return result


def assert_failed(result):
    assert result.returncode != 0
    assert result.stdout == ""
    assert "error" in result.stderr
