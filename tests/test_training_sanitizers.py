import os
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
TESTS = ROOT / "tests" / "test_training.py"
REPORTS = ("runtime error", "AddressSanitizer", "UndefinedBehaviorSanitizer", "ERROR: ")


def asan_runtime():
    found = subprocess.run(["gcc", "-print-file-name=libasan.so"], capture_output=True, text=True).stdout.strip()
    if not Path(found).is_absolute() or not Path(found).is_file():
        pytest.fail(f"gcc has no libasan.so (it answered {found!r})")
    return found


# Python itself is not built with ASan, so the runtime has to come first through LD_PRELOAD, and leak checking
# stays off because it would report the interpreter's own allocations.
def test_training_tests_pass_under_the_sanitizers(tmp_path):
    environment = {**os.environ, "TRAINING_SANITIZERS": "1", "LD_PRELOAD": asan_runtime(),
                   "ASAN_OPTIONS": "detect_leaks=0", "UBSAN_OPTIONS": "print_stacktrace=1"}
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-s", "-p", "no:cacheprovider",
                           "--basetemp", str(tmp_path / "run"), str(TESTS)],
                          env=environment, capture_output=True, text=True, cwd=ROOT, timeout=1800)
    output = done.stdout + done.stderr
    reports = [line for line in output.splitlines() if any(report in line for report in REPORTS)]
    assert done.returncode == 0 and not reports, "\n".join(reports) or output[-3000:]
    assert " passed" in output and " failed" not in output

    # the tests loaded the instrumented library
    libraries = list((tmp_path / "run").rglob("libtraining_sanitized.so"))
    assert libraries
    symbols = subprocess.run(["nm", "-D", str(libraries[0])], capture_output=True, text=True, check=True).stdout
    assert "__asan_report_load4" in symbols and "__ubsan_handle" in symbols
