import pytest

from measure.offpower import figure_name
from review import offpower
from review.record import END_MARKER, ROOT, Run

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
    # the run's measurement log, and the line signoff printed for it
    path = folder / "spec" / "offpower" / name / "post.log"
    path.parent.mkdir(parents=True)
    path.write_text("".join(f"{key} = {value}\n" for key, value in figures.items()))
    return f"offpower {name}: points=160033"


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


def test_failed_corner_is_left_out_and_shown():
    corners = [corner("tt"), corner("ss_hot", error="the post of bench offpower exited with 1")]
    assert offpower.rating(corners)[0] == 10.0
    assert offpower.rating_row(corners) == ["35", "1", "+10", "+13", "tt", "54.8 at tt", "tt", "ss_hot"]
    assert offpower.rating([corner("tt", error="no raw file")]) == (None, None, [])


@pytest.mark.parametrize("order", [1, -1])
def test_lowest_isolation_at_the_miss_in_either_order(order):
    moved = corner("ff_hot", (57.2, 57.3, 57.4, 57.4, 49.4))
    under = corner("ss_hot", (35.3, 35.2, 35.1, 35.0, 34.6))
    row = offpower.rating_row([moved, under][::order])
    assert row[2:6] == ["+10", "+13", ", ".join(each.name for each in [moved, under][::order]), "34.6 at ss_hot"]


# RUNS
def test_read_corners(tmp_path):
    lines = [post_log(tmp_path, "tt", isolation_figures())]
    lines.append(post_log(tmp_path, "ff_hot", {**isolation_figures(), "h2_7dbm_dbm": "-8O.1"}))
    broken = isolation_figures()
    del broken["isolation_settle_db"]
    lines.append(post_log(tmp_path, "ss_hot", broken))
    corners = offpower.read_corners(Run("offpower", offpower.CONFIG, tmp_path, "\n".join(lines)), CORNERS + ["ff_cold"])
    assert corners[0].error == ""
    assert corners[0].isolation(13.0) == 54.8
    assert "not a number" in corners[1].error
    assert corners[2].error == "no figure isolation_settle_db"
    assert corners[3].error == "signoff printed no line for it"


def test_failure_line_of_signoff_wins(tmp_path):
    post_log(tmp_path, "tt", isolation_figures())
    log = (
        "offpower tt: isolation_0dbm_db=59.3, points=160033\n"
        "offpower ff_hot: points=160033\n"
        f"offpower ss_hot: the post of bench offpower exited with 1: measure.offpower: error: no raw file"
        f" {ROOT}/build/offpower/spec/offpower/ss_hot/offpower.raw; see build/offpower/spec/offpower/ss_hot/post.log\n"
    )
    corners = offpower.read_corners(Run("offpower", offpower.CONFIG, tmp_path, log), CORNERS)
    assert corners[0].error == ""
    assert corners[1].error == "the run left no measurement log"
    assert corners[2].error.endswith("no raw file build/offpower/spec/offpower/ss_hot/offpower.raw")


# COMMAND LINE
def main(tmp_path, log, corners=CORNERS):
    path = tmp_path / "review_offpower.md"
    path.write_text(f"# Record\n\nBy hand.\n\n{offpower.BEGIN}\nold\n{END_MARKER}\n")
    status = offpower.main([str(tmp_path), str(log), str(path), "--corners", ",".join(corners)])
    return status, path.read_text()


def test_record_of_a_full_run(tmp_path):
    lines = [post_log(tmp_path, name, isolation_figures()) for name in CORNERS]
    status, text = main(tmp_path, signoff_log(tmp_path / "offpower.log", *lines))
    assert status == 0
    assert text.startswith("# Record\n\nBy hand.\n")
    assert "| ss_hot | +13 | -41.8 | 54.8 | -4.50 | -47.0 | -57.0 | **no** |" in text
    assert "| ss_hot | 0.010 | 160033 |" in text
    assert "| 35 | 1 | +10 | +13 | tt, ff_hot, ss_hot | 54.8 at tt | tt, ff_hot, ss_hot | none |" in text
    assert "| offpower | review/offpower.toml | mt_core, mt_driver, mt_well_bias | not known | none | drawn cells as configured |" in text


def test_record_of_a_failed_run(tmp_path):
    lines = [post_log(tmp_path, "tt", isolation_figures()), "offpower ss_hot: points=160033",
             "offpower ff_hot: the deck of bench offpower failed: timestep too small"]
    status, text = main(tmp_path, signoff_log(tmp_path / "offpower.log", *lines))
    assert status == 1
    assert "| ff_hot | all | failed | the deck of bench offpower failed: timestep too small |" in text
    assert "| ss_hot | failed | the run left no measurement log |" in text
    assert "| tt | ff_hot, ss_hot |" in text


def test_record_without_a_log(tmp_path):
    for name in CORNERS:
        post_log(tmp_path, name, isolation_figures())
    status, text = main(tmp_path, tmp_path / "gone.log", ["tt"])
    assert status == 1
    assert "| signoff printed no closing line |" in text
    assert "| tt | failed | signoff printed no line for it |" in text


@pytest.mark.parametrize("schematic", ["mt_core", "mt_driver", "mt_well_bias"])
def test_drawn_cell_from_its_schematic_fails(tmp_path, schematic):
    line = post_log(tmp_path, "tt", isolation_figures())
    log = tmp_path / "offpower.log"
    log.write_text(f"{line}\nNot a sign-off. Schematic of {schematic}; runs in build/offpower/spec\n")
    status, text = main(tmp_path, log, ["tt"])
    assert status == 1
    assert f"| {schematic} ran from the schematic, not from the layout |" in text


@pytest.mark.parametrize("corners", ["", "tt,tt"])
def test_corner_list_refused(tmp_path, corners):
    with pytest.raises(SystemExit):
        offpower.main([str(tmp_path), str(tmp_path / "offpower.log"), str(tmp_path / "record.md"), "--corners", corners])
