import shutil
from pathlib import Path

import pytest

from eldlogratio import flowreport

CASES = Path(__file__).parent / "cases" / "flow"


def variant(tmp_path, case, old, new):
    text = (CASES / case).read_text()
    assert text.count(old) == 1
    path = tmp_path / case
    path.write_text(text.replace(old, new))
    return path


def work_folder(tmp_path, route, report):
    folder = flowreport.log_folder(tmp_path)
    folder.mkdir(parents=True)
    if route:
        shutil.copy(CASES / route, folder / flowreport.ROUTE_METRICS)
    if report:
        shutil.copy(CASES / report, folder / flowreport.FINAL_METRICS)
    return tmp_path


# known answers

def test_route_violations_are_the_final_count():
    assert flowreport.route_violations(CASES / "route.json") == 2
    assert flowreport.route_violations(CASES / "route_clean.json") == 0


def test_corner_slacks_in_ns():
    slacks = flowreport.corner_slacks(CASES / "report.json")
    assert slacks["setup", "slow"] == pytest.approx(798.862, rel=1e-9)
    assert slacks["hold", "slow"] == pytest.approx(0.421788, rel=1e-9)
    assert slacks["setup", "fast"] == pytest.approx(799.448, rel=1e-9)
    assert slacks["hold", "fast"] == pytest.approx(0.140658, rel=1e-9)


def test_worst_corner_in_the_other_order():
    slacks = flowreport.corner_slacks(CASES / "report_reversed.json")
    assert slacks["setup", "slow"] == pytest.approx(799.31, rel=1e-9)
    assert slacks["hold", "slow"] == pytest.approx(0.0873, rel=1e-9)
    assert slacks["setup", "fast"] == pytest.approx(798.957, rel=1e-9)
    assert slacks["hold", "fast"] == pytest.approx(0.2514, rel=1e-9)


# the flow's own worst slack must be the worst corner's

@pytest.mark.parametrize(
    "case, old, new",
    [
        ("report.json", '"finish__timing__setup__ws": 798.862', '"finish__timing__setup__ws": 799.448'),
        ("report.json", '"finish__timing__hold__ws": 0.140658', '"finish__timing__hold__ws": 0.421788'),
        ("report_reversed.json", '"finish__timing__setup__ws": 798.957', '"finish__timing__setup__ws": 799.31'),
        ("report_reversed.json", '"finish__timing__hold__ws": 0.0873', '"finish__timing__hold__ws": 0.2514'),
    ],
)
def test_overall_worst_that_is_no_corner_fails(tmp_path, case, old, new):
    with pytest.raises(ValueError, match="over the corners"):
        flowreport.corner_slacks(variant(tmp_path, case, old, new))


# what must fail

@pytest.mark.parametrize(
    "name",
    [
        "finish__timing__setup__ws__corner:slow",
        "finish__timing__hold__ws__corner:slow",
        "finish__timing__setup__ws__corner:fast",
        "finish__timing__hold__ws__corner:fast",
        "finish__timing__setup__ws",
        "finish__timing__hold__ws",
    ],
)
def test_missing_slack_fails(tmp_path, name):
    text = (CASES / "report.json").read_text()
    lines = [line for line in text.splitlines() if not line.strip().startswith(f'"{name}":')]
    assert len(lines) == len(text.splitlines()) - 1
    path = tmp_path / "report.json"
    path.write_text("\n".join(lines))
    with pytest.raises(KeyError, match="missing"):
        flowreport.corner_slacks(path)


def test_missing_route_count_fails(tmp_path):
    path = variant(tmp_path, "route_clean.json", '"detailedroute__route__drc_errors": 0,\n', "")
    with pytest.raises(KeyError, match="missing"):
        flowreport.route_violations(path)


@pytest.mark.parametrize("value", ["1e+30", "-1e+30", "NaN", "Infinity", "true", '"0.14"', "null"])
def test_slack_that_is_no_number_fails(tmp_path, value):
    path = variant(tmp_path, "report.json", '"finish__timing__hold__ws__corner:fast": 0.140658',
                   f'"finish__timing__hold__ws__corner:fast": {value}')
    with pytest.raises(ValueError):
        flowreport.corner_slacks(path)


@pytest.mark.parametrize("value", ["-1", "1.5", "NaN"])
def test_route_count_that_is_no_count_fails(tmp_path, value):
    path = variant(tmp_path, "route_clean.json", '"detailedroute__route__drc_errors": 0',
                   f'"detailedroute__route__drc_errors": {value}')
    with pytest.raises(ValueError):
        flowreport.route_violations(path)


def test_route_count_given_twice_apart_fails(tmp_path):
    path = variant(tmp_path, "route_clean.json", '"detailedroute__route__drc_errors": 0,',
                   '"detailedroute__route__drc_errors": 0,\n\t"detailedroute__route__drc_errors": 3,')
    with pytest.raises(ValueError, match="given as"):
        flowreport.route_violations(path)


def test_garbled_line_fails():
    with pytest.raises(ValueError, match=r"report_garbled.json:7: cannot be read"):
        flowreport.corner_slacks(CASES / "report_garbled.json")


def test_metrics_that_are_no_object_fail(tmp_path):
    path = tmp_path / "report.json"
    path.write_text("[798.862, 0.140658]\n")
    with pytest.raises(ValueError, match="no metrics object"):
        flowreport.corner_slacks(path)


def test_missing_file_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        flowreport.corner_slacks(tmp_path / "absent.json")


# the command as the bench runs it

def test_main_prints_every_figure(tmp_path, capsys):
    work = work_folder(tmp_path, "route_clean.json", "report.json")
    assert flowreport.main(["flowreport", str(work)]) == 0
    assert capsys.readouterr().out.splitlines() == [
        "route_violations = 0",
        "setup_slack_slow_ns = 798.862",
        "hold_slack_slow_ns = 0.421788",
        "setup_slack_fast_ns = 799.448",
        "hold_slack_fast_ns = 0.140658",
    ]


@pytest.mark.parametrize(
    "route, report, reason",
    [
        (None, "report.json", "5_2_route.json: missing"),
        ("route_clean.json", None, "6_report.json: missing"),
        ("route_clean.json", "report_garbled.json", "6_report.json:7: cannot be read"),
    ],
)
def test_main_fails_and_prints_no_figure(tmp_path, capsys, route, report, reason):
    work = work_folder(tmp_path, route, report)
    assert flowreport.main(["flowreport", str(work)]) == 1
    output = capsys.readouterr()
    assert output.out == ""
    assert reason in output.err
