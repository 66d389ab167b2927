import pytest


@pytest.mark.parametrize("name, value", [
    ("table_check_pct", -0.87), ("table_check_pct", 1.99), ("difference_ma", 0.45),
    ("pullup_difference_ma", 11.36),
])
def test_figures_of_the_last_runs_pass(modes_post, name, value):
    assert modes_post.excess(name, value) is None


@pytest.mark.parametrize("name, value", [
    ("table_check_pct", 2.01), ("table_check_pct", -2.01), ("difference_ma", 3.62),
    ("difference_ma", -1.2), ("pullup_difference_ma", 22.7), ("table_check_pct", float("nan")),
    ("difference_ma", float("inf")),
])
def test_figures_beyond_their_bound_fail(modes_post, name, value):
    assert name in modes_post.excess(name, value)


def test_unknown_figure_fails(modes_post):
    with pytest.raises(KeyError):
        modes_post.excess("steady_peak_ma", 0.31)
