import importlib.util
import pathlib

import pytest

BENCH = pathlib.Path(__file__).resolve().parents[1] / "benches" / "logic.py"
spec = importlib.util.spec_from_file_location("logic_bench", BENCH)
logic = importlib.util.module_from_spec(spec)
spec.loader.exec_module(logic)

CLEAN = """searches_done = 1
reset_unknowns = 0
rtl/tb/decal_search_reset_tb.sv:97: $finish called at 1979375 (1ps)
"""

UNKNOWN = """unknown after reset: code[7]
unknown after reset: done
searches_done = 1
reset_unknowns = 2
rtl/tb/decal_search_reset_tb.sv:97: $finish called at 1979375 (1ps)
"""


def test_clean_reset():
    assert logic.result(CLEAN) == (0, [])


def test_unknown_outputs_are_counted_and_named():
    assert logic.result(UNKNOWN) == (2, ["code[7]", "done"])


@pytest.mark.parametrize("log", [
    "",
    CLEAN.replace("reset_unknowns = 0", "reset_unknowns = zero"),
    CLEAN.replace("searches_done = 1", "searches_done = 0"),
    CLEAN.replace("searches_done = 1\n", ""),
    CLEAN + "reset_unknowns = 0\n",
    UNKNOWN.replace("unknown after reset: done\n", ""),
    CLEAN + "ERROR: timing check violated\n",
])
def test_garbled_output_fails(log):
    with pytest.raises(logic.BenchError):
        logic.result(log)
