import pytest

from sultrio.fold import fold


def devices(text):
    found = {}
    for line in text.splitlines():
        words = line.split()
        if words and words[0].startswith("XF"):
            values = dict(word.split("=") for word in words[6:])
            found[(words[2], words[5])] = (sorted((words[1], words[3])), words[4],
                                           {name: float(value) for name, value in values.items()})
    return found


def test_fingers_fold_into_one_device_each(cases):
    folded = fold((cases / "fold_fingers.spice").read_text())
    found = devices(folded)
    assert len(found) == 3

    ends, bulk, n = found[("in", "sky130_fd_pr__nfet_01v8")]
    assert ends == ["mid", "vss"] and bulk == "vss"
    assert n["nf"] == 4 and n["w"] == pytest.approx(20) and n["l"] == pytest.approx(0.15)
    assert n["ad"] + n["as"] == pytest.approx(0.825 * 6 + 1.55 * 2)
    assert n["pd"] + n["ps"] == pytest.approx(5.33 * 6 + 10.62 * 2)

    ends, bulk, p = found[("in", "sky130_fd_pr__pfet_01v8")]
    assert ends == ["mid", "vdd"] and bulk == "vdd"
    assert p["nf"] == 2 and p["w"] == pytest.approx(8)

    _, _, single = found[("mid", "sky130_fd_pr__nfet_01v8")]
    assert single["nf"] == 1 and single["w"] == pytest.approx(1)


def test_capacitors_and_ports_are_kept(cases):
    folded = fold((cases / "fold_fingers.spice").read_text())
    assert ".subckt pair in mid out vdd vss" in folded
    assert "C0 mid vss 1.5e-15" in folded
    assert "C1 out vss 2.25e-15" in folded
    assert folded.index("XF") < folded.index(".ends")


def test_fingers_of_other_gates_stay_apart():
    text = (".subckt two a b c vss\n"
            "X0 a b vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n"
            "X1 a c vss vss sky130_fd_pr__nfet_01v8 ad=1 pd=1 as=1 ps=1 w=5 l=0.15\n"
            ".ends\n")
    assert len(devices(fold(text))) == 2


def test_missing_width_fails(cases):
    text = (cases / "fold_fingers.spice").read_text().replace(" w=1 l=0.15", " l=0.15")
    with pytest.raises(ValueError, match="no w"):
        fold(text)


def test_garbled_value_fails(cases):
    text = (cases / "fold_fingers.spice").read_text().replace("w=4 l=0.15\nX5", "w=4u l=0.15\nX5")
    with pytest.raises(ValueError, match="not a number"):
        fold(text)


def test_no_transistors_fails():
    with pytest.raises(ValueError, match="no transistors"):
        fold(".subckt empty a b\nC0 a b 1e-15\n.ends\n")


def test_missing_ends_fails(cases):
    text = (cases / "fold_fingers.spice").read_text().replace(".ends\n", "")
    with pytest.raises(ValueError, match="no .ends"):
        fold(text)


def test_other_transistor_model_fails(cases):
    text = (cases / "fold_fingers.spice").read_text().replace(
        "X6 out mid vss vss sky130_fd_pr__nfet_01v8", "X6 out mid vss vss sky130_fd_pr__nfet_01v8_lvt")
    with pytest.raises(ValueError, match="unexpected form"):
        fold(text)
