"""Left-edge track assignment of the channel router."""

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))

from router import RoutingError, channel_spans, left_edge  # noqa: E402


def test_disjoint_spans_share_a_track():
    assert left_edge({"a": (0, 1), "b": (3, 4)}) == {"a": 0, "b": 0}


@pytest.mark.parametrize("spans", [{"a": (2, 7), "b": (3, 4)}, {"b": (3, 4), "a": (2, 7)}])
def test_overlapping_spans_in_either_order_take_two_tracks(spans):
    assignment = left_edge(spans)
    assert assignment["a"] != assignment["b"]
    assert sorted(assignment.values()) == [0, 1]


def test_spans_that_meet_at_a_column_do_not_share():
    assignment = left_edge({"a": (0, 3), "b": (3, 5)})
    assert assignment["a"] != assignment["b"]


def test_spans_one_column_apart_share():
    assert left_edge({"a": (0, 3), "b": (4, 5)}) == {"a": 0, "b": 0}


def test_backwards_span_fails():
    with pytest.raises(RoutingError):
        left_edge({"a": (4, 1)})


def test_channel_spans_keep_only_multi_pin_nets():
    assert channel_spans([("a", 0), ("a", 3), ("b", 1), ("c", 2)]) == {"a": (0, 3)}


def test_two_pins_in_one_column_fail():
    with pytest.raises(RoutingError):
        channel_spans([("a", 0), ("b", 0)])
