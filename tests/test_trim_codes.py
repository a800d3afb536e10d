"""Trim window rule tests"""

import os
import sys

sys.path.insert(0, os.path.join(os.path.dirname(os.path.abspath(__file__)), "..", "scripts"))

import trim_codes  # noqa: E402


def row(code, low, high, status="trimmed"):
    return {"process": "tt", "seed": "", "code": str(code), "window_low": str(low),
            "window_high": str(high), "status": status}


def test_window_inside_the_range_keeps_the_rules():
    assert trim_codes.window_faults(row(3, 1, 5)) == []
    assert trim_codes.window_faults(row(4, 2, 6)) == []


def test_window_at_either_end_of_the_range():
    assert trim_codes.window_faults(row(5, 4, 7)) == ["window reaches the end of the range"]
    assert trim_codes.window_faults(row(2, 0, 3)) == ["window reaches the end of the range"]


def test_narrow_and_rejected_windows():
    assert "2 passing codes" in trim_codes.window_faults(row(5, 5, 6))
    assert "no code to spare beside the chosen one" in trim_codes.window_faults(row(5, 5, 6))
    assert trim_codes.window_faults(row(-1, -1, -1, "rejected")) == ["no passing code"]
