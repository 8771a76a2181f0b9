import pytest

from measure.offpower import figure_name
from review import offpower
from review.run import NETLIST_LINES, ROOT

CORNERS = ["tt", "ff_hot", "ss_hot"]
CLOSING = "Not a sign-off. Configured netlists; runs in build/offpower/spec"


def isolation_figures(isolation=(59.3, 59.4, 59.5, 59.5, 54.8)):
    figures = {"isolation_settle_db": 0.01, "points": 160033}
    for dbm, value in zip(offpower.POWERS_DBM, isolation):
        figures[figure_name("isolation", dbm)] = value
        figures[figure_name("fund", dbm)] = dbm - value
        figures[figure_name("h2", dbm)] = -60.0 + dbm
        figures[figure_name("h3", dbm)] = -70.0 + dbm
    return figures


def corner(name, *isolation, error=""):
    return offpower.Corner(name, {} if error else isolation_figures(*isolation), error)


def post_log(folder, name, figures):
    path = folder / "spec" / "offpower" / name / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))


def signoff_log(path, *lines):
    path.write_text("\n".join([*lines, CLOSING]) + "\n")
    return path


# RATING
def test_rating_at_the_first_miss():
    rated, missed_dbm, missed = offpower.rating([corner("tt"), corner("ff_hot", (57.2, 57.3, 57.4, 57.4, 49.4))])
    assert rated == 10.0
    assert missed_dbm == 13.0
    assert [each.name for each in missed] == ["tt", "ff_hot"]


@pytest.mark.parametrize("order", [1, -1])
def test_rating_takes_the_worse_corner_in_either_order(order):
    early = corner("ff_hot", (57.2, 57.3, 55.9, 55.0, 54.0))  # more than 1 dB below 0 dBm from +7 dBm
    late = corner("tt", (59.3, 59.4, 59.5, 58.0, 57.0))  # from +10 dBm
    rated, missed_dbm, missed = offpower.rating([early, late][::order])
    assert rated == 3.0
    assert missed_dbm == 7.0
    assert [each.name for each in missed] == ["ff_hot"]


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_isolation_at_the_miss_in_either_order(order):
    moved = corner("ff_hot", (57.2, 57.3, 57.4, 57.4, 49.4))
    under = corner("ss_hot", (35.3, 35.2, 35.1, 35.0, 34.6))
    text = offpower.miss_text([moved, under][::order], 13.0)
    assert "moves by more than 1 dB from its value at 0 dBm at ff_hot" in text
    assert "is under 35 dB at ss_hot" in text
    assert text.endswith("The lowest is 34.6 dB, at ss_hot.")


def test_rise_of_more_than_1_db_misses_too():
    rated, missed_dbm, _ = offpower.rating([corner("tt", (59.0, 59.5, 60.2, 60.5, 61.0))])
    assert (rated, missed_dbm) == (3.0, 7.0)


def test_limit_of_35_db_sets_the_rating():
    rated, missed_dbm, _ = offpower.rating([corner("tt", (35.4, 35.2, 34.9, 34.8, 34.7))])
    assert (rated, missed_dbm) == (3.0, 7.0)


def test_reference_below_the_limit_rates_nothing():
    rated, missed_dbm, missed = offpower.rating([corner("tt", (34.0, 34.0, 34.0, 34.0, 34.0)), corner("ss_hot")])
    assert rated is None
    assert missed_dbm == 0.0
    assert [each.name for each in missed] == ["tt"]


def test_every_power_holds():
    assert offpower.rating([corner("tt", (59.3, 59.4, 59.5, 59.5, 59.4))]) == (13.0, None, [])


def test_failed_corner_is_left_out_and_said():
    corners = [corner("tt"), corner("ss_hot", error="the post of bench offpower exited with 1")]
    assert offpower.rating(corners)[0] == 10.0
    assert "leaves out ss_hot" in "\n".join(offpower.rating_lines(corners))
    assert offpower.rating([corner("tt", error="no raw file")]) == (None, None, [])


# NETLISTS
@pytest.mark.parametrize(
    "closing, drawn",
    [
        ("Not a sign-off. Configured netlists; runs in build/offpower/spec", True),
        ("Not a sign-off. Extracted netlists; runs in build/offpower/spec", True),
        ("Not a sign-off. Schematic of mt_driver, mt_well_bias; runs in build/offpower/spec", False),
        ("Not a sign-off. Schematic of mt_core; runs in build/offpower/spec", False),
        ("offpower tt: isolation_0dbm_db=59.3", False),
    ],
)
def test_netlist_lines_follow_the_closing_line(closing, drawn):
    lines = offpower.netlist_lines(f"offpower tt: points=160033\n{closing}\n")
    assert (lines == NETLIST_LINES) == drawn


# RUNS
def test_read_corners(tmp_path):
    post_log(tmp_path, "tt", isolation_figures())
    post_log(tmp_path, "ff_hot", {**isolation_figures(), "h2_7dbm_dbm": "-8O.1"})
    broken = isolation_figures()
    del broken["h3_13dbm_dbm"]
    post_log(tmp_path, "ss_hot", broken)
    corners = offpower.read_corners(tmp_path, "", CORNERS)
    assert corners[0].error == ""
    assert corners[0].isolation(13.0) == 54.8
    assert "not a number" in corners[1].error
    assert corners[2].error == "no figure h3_13dbm_dbm"


def test_failure_line_of_signoff_wins(tmp_path):
    post_log(tmp_path, "tt", isolation_figures())
    log = (
        "offpower tt: isolation_0dbm_db=59.3, points=160033\n"
        f"offpower ss_hot: the post of bench offpower exited with 1: measure.offpower: error: no raw file"
        f" {ROOT}/build/offpower/spec/offpower/ss_hot/offpower.raw; see build/offpower/spec/offpower/ss_hot/post.log\n"
    )
    corners = offpower.read_corners(tmp_path, log, CORNERS)
    assert corners[0].error == ""
    assert corners[1].error == "the run left no measurement log"
    assert corners[2].error.endswith("no raw file build/offpower/spec/offpower/ss_hot/offpower.raw")


# COMMAND LINE
def test_record_of_a_full_run(tmp_path, capsys):
    for name in CORNERS:
        post_log(tmp_path, name, isolation_figures())
    record = tmp_path / "review_offpower.md"
    status = offpower.main([str(tmp_path), str(signoff_log(tmp_path / "offpower.log")), str(record), "--corners", ",".join(CORNERS)])
    assert status == 0
    assert "rating_dbm = 10" in capsys.readouterr().out
    text = record.read_text()
    assert text.startswith("Generated by review/offpower.py through `make offpower`")
    assert "\n".join(NETLIST_LINES) in text
    assert "| ss_hot | +13 | -41.8 | **54.8** | -4.50 | -47.0 | -57.0 |" in text
    assert "The rating is +10 dBm." in text
    assert "At +13 dBm the isolation moves by more than 1 dB from its value at 0 dBm at tt, ff_hot and ss_hot." in text
    assert "Failures" not in text


def test_record_of_a_failed_run(tmp_path):
    post_log(tmp_path, "tt", isolation_figures())
    record = tmp_path / "review_offpower.md"
    log = signoff_log(tmp_path / "offpower.log", "offpower ff_hot: the deck of bench offpower failed: timestep too small")
    status = offpower.main([str(tmp_path), str(log), str(record), "--corners", ",".join(CORNERS)])
    assert status == 1
    text = record.read_text()
    assert "| ff_hot | all | failed |  |  |  | the deck of bench offpower failed: timestep too small |" in text
    assert "- the run at ss_hot failed: the run left no measurement log" in text
    assert "The rating leaves out ff_hot and ss_hot" in text


def test_record_without_a_log(tmp_path):
    for name in CORNERS:
        post_log(tmp_path, name, isolation_figures())
    record = tmp_path / "review_offpower.md"
    assert offpower.main([str(tmp_path), str(tmp_path / "gone.log"), str(record), "--corners", "tt"]) == 1
    assert "signoff printed no closing line" in record.read_text()


def test_core_from_its_schematic_fails(tmp_path):
    post_log(tmp_path, "tt", isolation_figures())
    log = tmp_path / "offpower.log"
    log.write_text("Not a sign-off. Schematic of mt_core; runs in build/offpower/spec\n")
    record = tmp_path / "review_offpower.md"
    assert offpower.main([str(tmp_path), str(log), str(record), "--corners", "tt"]) == 1
    assert "mt_core ran from its schematic" in record.read_text()


@pytest.mark.parametrize("corners", ["", "tt,tt"])
def test_corner_list_refused(tmp_path, corners):
    with pytest.raises(SystemExit):
        offpower.main([str(tmp_path), str(tmp_path / "offpower.log"), str(tmp_path / "record.md"), "--corners", corners])
