import pytest

from caltide import clock, measure, step


def test_errors_are_per_cent_against_the_reference():
    found, worst = step.errors([("m40c", 12.012e6, 12.0e6), ("125c", 11.994e6, 12.0e6)])
    assert found[0] == ("m40c", pytest.approx(0.1))
    assert found[1] == ("125c", pytest.approx(-0.05))
    assert worst == pytest.approx(0.1)


@pytest.mark.parametrize("pairs", [
    [("m40c", 12.0e6, 12.0e6), ("125c", 11.976e6, 12.0e6)],
    [("m40c", 11.976e6, 12.0e6), ("125c", 12.0e6, 12.0e6)],
])
def test_the_worst_error_is_found_first_or_last_and_by_size(pairs):
    _, worst = step.errors(pairs)
    assert worst == pytest.approx(0.2)


@pytest.mark.parametrize("pairs", [[], [("m40c", 0.0, 12.0e6)], [("125c", 12.0e6, float("nan"))]])
def test_a_missing_frequency_fails(pairs):
    with pytest.raises(measure.MeasureError):
        step.errors(pairs)


def test_a_header_keeps_everything_but_its_reltol(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".lib models mos_tt\n.option seed=1 reltol=1e-4 method=gear\n")
    path = clock.header_with_reltol(header, tmp_path / ".", "1e-5")
    assert open(path).read() == ".lib models mos_tt\n.option seed=1 reltol=1e-5 method=gear\n"


def test_a_header_without_one_reltol_fails(tmp_path):
    header = tmp_path / "corner.spice"
    header.write_text(".lib models mos_tt\n")
    with pytest.raises(measure.MeasureError):
        clock.header_with_reltol(header, tmp_path, "1e-5")


def test_a_setting_is_a_method_and_a_limit_in_seconds():
    assert step.setting("trap:0.4") == ("trap", pytest.approx(0.4e-9))
    assert step.setting("gear:1") == ("gear", pytest.approx(1e-9))


@pytest.mark.parametrize("text", ["0.4", "euler:0.4", "trap:", "trap:fast", "trap:-1"])
def test_a_garbled_setting_fails(text):
    with pytest.raises(measure.MeasureError):
        step.setting(text)
