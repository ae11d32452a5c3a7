"""Parser of the logic bench's closing counts."""

import pytest

from spirec import logic_bench

SUMMARY = """FAIL at   8047.5 ns: drv_en is 1, model 0
checks 1803614
failures 3
unknown outputs 2
end of bench
benches/ctrl_bench.sv:360: $finish called at 2047512500 (1ps)
"""


def test_summary_known_answer():
    assert logic_bench.parse_summary(SUMMARY) == {
        "checks": 1803614, "failures": 3, "unknown_outputs": 2}


@pytest.mark.parametrize("text", [
    "",
    SUMMARY.replace("failures 3\n", ""),
    SUMMARY.replace("unknown outputs 2\n", ""),
    SUMMARY.replace("end of bench\n", ""),
    SUMMARY.replace("failures 3", "failures x"),
    SUMMARY.replace("failures 3", "failures 3 of 9"),
    SUMMARY + "failures 0\n",
    SUMMARY.replace("checks 1803614", "checks 0"),
])
def test_summary_garbled_or_missing_fails(text):
    with pytest.raises(logic_bench.BenchError):
        logic_bench.parse_summary(text)
