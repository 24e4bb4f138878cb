"""The weights bench's control timing and its PWL text."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "benches"))

from seq_controls import Sequence, pwl_text  # noqa: E402


def times_ns(text):
    words = text.split()
    return [float(word.rstrip("n")) for word in words[0::2]]


def test_long_run_keeps_every_edge_increasing():
    sequence = Sequence([1023] * 40, cycles=14, transfer_cycle=13)
    assert sequence.stop > 20e-6
    for points in sequence.pwl(1.8).values():
        stamps = times_ns(pwl_text(points))
        assert all(b > a for a, b in zip(stamps, stamps[1:]))


def test_edge_of_half_a_nanosecond_survives_at_twenty_microseconds():
    stamps = times_ns(pwl_text([(20.0004e-6, 0.0), (20.0009e-6, 1.8)]))
    assert stamps[1] - stamps[0] == pytest.approx(0.5, abs=1e-3)


def test_collapsed_points_are_refused():
    with pytest.raises(ValueError):
        pwl_text([(1e-6, 0.0), (1e-6 + 1e-14, 1.8)])
    with pytest.raises(ValueError):
        pwl_text([(2e-6, 0.0), (1e-6, 1.8)])
