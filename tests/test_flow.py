import shutil

import pytest

from sultrio.flow import DESIGN, figures, route_violations, unannotated_nets, worst_slack_ns


def read(cases, name):
    return (cases / name).read_text()


def test_violations_are_counted(cases):
    assert route_violations(read(cases, "route_drc_two.rpt"), read(cases, "route_log_two.log")) == 2
    assert route_violations("", read(cases, "route_log_clean.log")) == 0


def test_empty_report_of_a_stopped_router_fails(cases):
    with pytest.raises(ValueError, match="does not show it completed"):
        route_violations("", read(cases, "route_log_stopped.log"))


def test_report_and_log_must_agree(cases):
    with pytest.raises(ValueError, match="lists 0 violations, the router's log 2"):
        route_violations("", read(cases, "route_log_two.log"))
    with pytest.raises(ValueError, match="lists 2 violations, the router's log 0"):
        route_violations(read(cases, "route_drc_two.rpt"), read(cases, "route_log_clean.log"))


def test_slack_is_read_by_kind(cases):
    assert worst_slack_ns(read(cases, "timing_good.log"), "max") == pytest.approx(5.4316)
    assert worst_slack_ns(read(cases, "timing_good.log"), "min") == pytest.approx(0.9313)
    assert worst_slack_ns("worst slack max -0.0420\n", "max") == pytest.approx(-0.042)


def test_missing_or_untimed_slack_fails(cases):
    with pytest.raises(ValueError, match="0 lines of worst min slack"):
        worst_slack_ns(read(cases, "timing_hold_missing.log"), "min")
    with pytest.raises(ValueError, match="no path was timed"):
        worst_slack_ns(read(cases, "timing_unconstrained.log"), "max")
    with pytest.raises(ValueError, match="2 lines"):
        worst_slack_ns("worst slack max 1.0\nworst slack max 2.0\n", "max")
    with pytest.raises(ValueError, match="not a number"):
        worst_slack_ns("worst slack max 1.0ns\n", "max")


def work_folder(tmp_path, cases, slow, fast):
    (tmp_path / "reports" / DESIGN).mkdir(parents=True)
    (tmp_path / "logs" / DESIGN).mkdir(parents=True)
    (tmp_path / "reports" / DESIGN / "5_route_drc.rpt").write_text("")
    shutil.copy(cases / "route_log_clean.log", tmp_path / "logs" / DESIGN / "5_2_route.log")
    (tmp_path / "timing_slow.log").write_text(slow)
    (tmp_path / "timing_fast.log").write_text(fast)
    return tmp_path


@pytest.mark.parametrize("slow, fast, setup, hold", [
    ("worst slack max 4.5\nworst slack min 0.9\n", "worst slack max 6.5\nworst slack min 0.12\n", 4.5, 0.12),
    ("worst slack max 6.5\nworst slack min 0.12\n", "worst slack max 4.5\nworst slack min 0.9\n", 4.5, 0.12),
    ("worst slack max -1.5\nworst slack min 0.3\n", "worst slack max 2.0\nworst slack min -0.2\n", -1.5, -0.2),
])
def test_worst_corner_in_either_order(tmp_path, cases, slow, fast, setup, hold):
    annotated = "unannotated nets 0\n"
    result = figures(work_folder(tmp_path, cases, annotated + slow, annotated + fast))
    assert result["route_violations"] == 0
    assert result["setup_slack_ns"] == pytest.approx(setup)
    assert result["hold_slack_ns"] == pytest.approx(hold)


def test_unannotated_nets_are_counted(cases):
    assert unannotated_nets(read(cases, "timing_good.log")) == 0
    assert unannotated_nets(read(cases, "timing_unannotated.log")) == 1
    with pytest.raises(ValueError, match="0 lines of unannotated nets"):
        unannotated_nets(read(cases, "timing_hold_missing.log"))


def test_log_of_a_partial_spef_fails(tmp_path, cases):
    good = read(cases, "timing_good.log")
    work = work_folder(tmp_path, cases, good, read(cases, "timing_unannotated.log"))
    with pytest.raises(ValueError, match="timing_fast.log: 1 nets have no parasitics"):
        figures(work)
    (work / "timing_fast.log").write_text(good.replace("unannotated nets 0\n", ""))
    with pytest.raises(ValueError, match="0 lines of unannotated nets"):
        figures(work)
    (work / "timing_fast.log").write_text(good.replace("worst slack min 0.9313\n", ""))
    with pytest.raises(ValueError, match="0 lines of worst min slack"):
        figures(work)


def test_missing_corner_fails(tmp_path, cases):
    work = work_folder(tmp_path, cases, read(cases, "timing_good.log"), "")
    (work / "timing_fast.log").unlink()
    with pytest.raises(ValueError, match="timing_fast.log: no such file"):
        figures(work)
