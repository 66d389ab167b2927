import pytest

from sultrio import area

CASES = "tests/cases/area_cells.spice"


def cells():
    with open(CASES) as handle:
        return area.parse(handle.read())


def test_footprints_known():
    parsed = cells()
    # 1 finger of (0.5 + 0.5) by (2 + 0.6); plate 8 + 2 by 8 + 2
    assert area.totals(parsed, "leaf") == pytest.approx((2.6, 100.0))
    # 2 fingers of (0.15 + 0.5) by (5 + 0.6), continuation line read
    assert area.totals(parsed, "stage") == pytest.approx((7.28, 0.0))
    assert area.totals(parsed, "top") == pytest.approx((2 * 2.6 + 7.28, 200.0))


def test_estimate_scales_rest_by_drawn_density():
    result = area.estimate(cells(), "top", "stage", drawn_area_um2=72.8)
    assert result["density"] == pytest.approx(10.0)
    assert result["drawn_um2"] == pytest.approx(72.8)
    assert result["transistors_um2"] == pytest.approx(52.0)
    assert result["passives_um2"] == pytest.approx(200.0)
    assert result["total_um2"] == pytest.approx(324.8)


def test_estimate_counts_every_instance_of_drawn_cell():
    result = area.estimate(cells(), "top", "leaf", drawn_area_um2=205.2)
    assert result["drawn_um2"] == pytest.approx(410.4)
    assert result["density"] == pytest.approx(2.0)
    assert result["transistors_um2"] == pytest.approx(14.56)
    assert result["passives_um2"] == pytest.approx(0.0)


def test_poly_resistor_is_a_passive():
    # body 0.35 + 2 by 1 + 2 * 1.5 of contact heads
    parsed = area.parse(".subckt r a b vss\nXR1 a b vss sky130_fd_pr__res_high_po_0p35 l=1\n.ends\n")
    assert area.totals(parsed, "r") == pytest.approx((0.0, 9.4))
    with pytest.raises(ValueError, match="no l="):
        area.parse(".subckt r a b vss\nXR1 a b vss sky130_fd_pr__res_high_po_0p35\n.ends\n")


def test_garbled_width_fails():
    with pytest.raises(ValueError, match="not a number"):
        area.parse(".subckt x a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 w=two l=0.15\n.ends\n")


def test_missing_length_fails():
    with pytest.raises(ValueError, match="no l="):
        area.parse(".subckt x a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 w=1\n.ends\n")


def test_missing_subcircuit_or_ends_fails():
    with pytest.raises(KeyError):
        area.totals(cells(), "absent")
    with pytest.raises(ValueError, match="without .ends"):
        area.parse(".subckt x a vss\nXM1 a a vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15\n")
    with pytest.raises(ValueError, match="positive"):
        area.estimate(cells(), "top", "stage", drawn_area_um2=0)
