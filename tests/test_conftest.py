# ------------------------------------------------------------------------------
# test_conftest.py : listed misses fail only by assertion
# ------------------------------------------------------------------------------
"""The miss mark of tests/conftest.py, run on planted cases in a copy.

Each case copies the conftest into a folder of its own beside a pending
list and one test file, and runs pytest there ("Design review of the
architecture", M4).
"""

import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PENDING = """# Open items.
# misses:in_a_comment is named in this comment only.
misses:listed                 a listed failing case
misses:other                  a reason that names misses:in_a_reason inside it
"""


def run_copy(folder, test_text, pending=PENDING):
    """(exit code, output) of pytest on a copy of the conftest with one planted test file."""
    (folder / "tests").mkdir(parents=True)
    (folder / "signoff").mkdir()
    shutil.copy(ROOT / "tests" / "conftest.py", folder / "tests" / "conftest.py")
    (folder / "signoff" / "pending").write_text(pending)
    (folder / "tests" / "test_planted.py").write_text(test_text)
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir",
                           str(folder), str(folder / "tests")], capture_output=True, text=True, cwd=folder,
                          timeout=120)
    return done.returncode, done.stdout + done.stderr


def planted(mark, body):
    return ("# deliberate test bug: a planted case for the miss mark, not a test of the product\n"
            "import pytest\n\n\n"
            f"@pytest.mark.miss({mark!r})\n"
            f"def test_planted():\n    {body}\n")


def test_listed_assertion_is_an_expected_failure(tmp_path):
    code, output = run_copy(tmp_path, planted("listed", "assert 1 == 2"))
    assert code == 0 and "1 xfailed" in output, output


@pytest.mark.parametrize("body", ["raise RuntimeError('a crash')", "raise ValueError('a new refusal')",
                                  "{}['missing']"])
def test_listed_test_raising_another_exception_fails_the_run(tmp_path, body):
    code, output = run_copy(tmp_path, planted("listed", body))
    assert code == 1 and "1 failed" in output, output


def test_listed_test_that_passes_fails_the_run(tmp_path):
    code, output = run_copy(tmp_path, planted("listed", "assert True"))
    assert code == 1 and "XPASS(strict)" in output, output


@pytest.mark.parametrize("name", ["in_a_reason", "in_a_comment", "gone"])
def test_name_that_is_no_row_stops_the_run(tmp_path, name):
    code, output = run_copy(tmp_path, planted(name, "assert 1 == 2"))
    assert code != 0 and f"misses:{name}, which signoff/pending does not list" in output, output


def test_missing_pending_list_stops_the_run(tmp_path):
    (tmp_path / "tests").mkdir(parents=True)
    shutil.copy(ROOT / "tests" / "conftest.py", tmp_path / "tests" / "conftest.py")
    (tmp_path / "tests" / "test_planted.py").write_text(planted("listed", "assert 1 == 2"))
    done = subprocess.run([sys.executable, "-m", "pytest", "-q", "-p", "no:cacheprovider", "--rootdir",
                           str(tmp_path), str(tmp_path / "tests")], capture_output=True, text=True,
                          cwd=tmp_path, timeout=120)
    assert done.returncode != 0 and "pending" in done.stdout + done.stderr
