import pytest

from caltide import clock, measure, step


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
