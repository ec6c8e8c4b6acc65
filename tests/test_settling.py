# ---------------------------------------------------------------------------
# test_settling.py : the code-step bench waits as long as the logic
# ---------------------------------------------------------------------------
import re
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent


def first_int(path, pattern):
    match = re.search(pattern, (ROOT / path).read_text(), re.MULTILINE)
    assert match, f"{path}: no match for {pattern}"
    return int(match.group(1))


def test_codestep_waits_the_logic_settling_count():
    logic = first_int("rtl/nowtune_bandsel.sv", r"parameter int SETTLE_CODE\s*=\s*(\d+)")
    bench = first_int("benches/codestep.sp", r"^\.param settle_code\s*=\s*(\d+)")
    assert bench == logic
