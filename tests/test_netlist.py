import pytest

from sultrio.netlist import logical_lines


def test_continuations_join_onto_their_first_line():
    text = "* title\nXM1 a b\n+ c d w=1\n+ l=0.15\nXM2 e f\n"
    assert logical_lines(text) == [(1, "* title"), (2, "XM1 a b c d w=1 l=0.15"), (5, "XM2 e f")]


def test_orphan_continuation_fails():
    with pytest.raises(ValueError, match="line 1: continuation"):
        logical_lines("+ w=1\nXM1 a b\n")
