# ==============================================================================
# test_logic.py  known answers for the logic bench's summary
# ==============================================================================

import os
import sys

import pytest

HERE = os.path.dirname(os.path.abspath(__file__))
ROOT = os.path.dirname(HERE)
sys.path.insert(0, os.path.join(ROOT, "benches"))

from logic import BenchError, read_summary  # noqa: E402


def test_summary_with_failures():
    text = ("logic_tb: 000 to 110: EN SEL1 SEL0 110 gives 100010, table 001010\n"
            "logic_tb summary: checks 400 failures 12 unknown_outputs 3\n")
    assert read_summary(text) == {"failures": 12, "unknown_outputs": 3}


def test_clean_summary():
    assert read_summary("logic_tb summary: checks 400 failures 0 unknown_outputs 0\n") == \
        {"failures": 0, "unknown_outputs": 0}


@pytest.mark.parametrize("text, message", [
    ("", "found 0"),
    ("logic_tb summary: checks 400 failures 1\n", "found 0"),
    ("logic_tb summary: checks 400 failures x unknown_outputs 0\n", "found 0"),
    ("logic_tb summary: checks 400 failures 0 unknown_outputs 0\n" * 2, "found 2"),
    ("logic_tb summary: checks 0 failures 0 unknown_outputs 0\n", "no checks"),
    ("logic_tb summary: checks 16 failures 0 unknown_outputs 0\n", "16 checks, not 400"),
])
def test_missing_or_garbled_summary_fails(text, message):
    with pytest.raises(BenchError, match=message):
        read_summary(text)
