import importlib.util
import math
import pathlib

import pytest

from caltide import measure, model

CASES = pathlib.Path(__file__).parent / "cases"
HEADER = """* tt
.lib /kit/models/cornerMOSlv.lib mos_tt
.lib /kit/models/cornerRES.lib res_typ
.lib /kit/models/cornerHBT.lib hbt_typ
.lib /kit/models/cornerDIO.lib dio_tt
.option seed=1 reltol=1e-4 method=gear rshunt=1e12
.temp 27
"""


def case_module():
    spec = importlib.util.spec_from_file_location("make_model_case", CASES / "make_model_case.py")
    module = importlib.util.module_from_spec(spec)
    spec.loader.exec_module(module)
    return module


def expected_periods():
    rows = [line.split() for line in (CASES / "model_case_expected.txt").read_text().splitlines() if not line.startswith("#")]
    return [(int(code), float(celsius), float(vddh), float(period)) for code, celsius, vddh, period in rows]


# block runs

def test_nested_sweep_maps_each_point_to_its_outer_and_inner_value():
    table = model.nested(CASES / "model_sweep.txt", 2, [130.0, 125.0, 120.0], [0.55, 0.65])
    assert table[(0.65, 125.0)] == pytest.approx([0.65 * (50e-6 + 1.25e-6), 0.65 * 51e-6], rel=1e-9)
    assert table[(0.55, 120.0)] == pytest.approx([0.55 * (50e-6 + 1.2e-6), 0.55 * 51e-6], rel=1e-9)


def test_nested_sweep_must_hold_every_point():
    with pytest.raises(measure.MeasureError, match="expected"):
        model.nested(CASES / "model_sweep.txt", 2, [130.0, 125.0, 120.0], [0.55, 0.65, 0.75])


def test_nested_sweep_must_run_on_the_grid():
    with pytest.raises(measure.MeasureError, match="is at 125"):
        model.nested(CASES / "model_sweep.txt", 2, [130.0, 120.0, 110.0], [0.55, 0.65])


def test_garbled_or_missing_sweep_fails(tmp_path):
    text = (CASES / "model_sweep.txt").read_text().splitlines()
    garbled = tmp_path / "garbled.txt"
    garbled.write_text("\n".join([text[0], text[1].replace("e-05", "x-05", 1), *text[2:]]) + "\n")
    with pytest.raises(measure.MeasureError, match="not a number"):
        model.read_sweep(garbled, 2)
    short = tmp_path / "short.txt"
    short.write_text(text[0].rsplit(None, 1)[0] + "\n")
    with pytest.raises(measure.MeasureError, match="fields"):
        model.read_sweep(short, 2)
    with pytest.raises(measure.MeasureError):
        model.read_sweep(tmp_path / "absent.txt", 2)
    empty = tmp_path / "empty.txt"
    empty.write_text("")
    with pytest.raises(measure.MeasureError, match="no sweep"):
        model.read_sweep(empty, 2)


def test_sweep_values_run_down_as_ngspice_steps_them():
    assert model.sweep_values(130.0, -45.0, -5.0)[:3] == [130.0, 125.0, 120.0]
    assert len(model.sweep_values(130.0, -45.0, -5.0)) == 36
    assert model.sweep_values(3.8, 0.0, -0.1)[-1] == 0.0


def test_mean_between_is_the_time_average_of_a_ramp():
    rows = [[0.0, 0.0, 1.0], [1.0, 2.0, 1.0], [2.0, 2.0, 1.0]]
    assert model.mean_between(rows, 1, 0.0, 1.0) == pytest.approx(1.0)
    assert model.mean_between(rows, 1, 0.5, 2.0) == pytest.approx((0.5 * 1.5 + 2.0) / 1.5)
    with pytest.raises(measure.MeasureError):
        model.mean_between(rows, 1, 0.5, 3.0)
    with pytest.raises(measure.MeasureError):
        model.mean_between(rows, 1, 1.0, 1.0)


def test_trim_vdd12_interpolates_between_grid_temperatures():
    ldo = {(3.3, 25.0): 1.199, (3.3, 30.0): 1.204, (3.0, 25.0): 0.0}
    assert model.trim_vdd12(ldo) == pytest.approx(1.199 + 0.4 * 0.005)


def test_mismatch_header_takes_the_mismatch_sections_and_the_seed():
    text = model.mismatch_header(HEADER, 17)
    assert ".lib /kit/models/cornerMOSlv.lib mos_tt_mismatch" in text
    assert ".lib /kit/models/cornerRES.lib res_typ_mismatch" in text
    assert ".lib /kit/models/cornerHBT.lib hbt_typ_mismatch" in text
    assert ".lib /kit/models/cornerDIO.lib dio_tt\n" in text
    assert "seed=17 " in text and "seed=1 " not in text


def test_mismatch_header_needs_a_seed():
    with pytest.raises(measure.MeasureError, match="seeds"):
        model.mismatch_header(HEADER.replace("seed=1 ", ""), 3)


# comparison with the transistors

def test_agreement_keeps_the_sign_and_takes_the_largest_in_either_order():
    pairs = [("m40c", 12.06e6, 12.0e6), ("125c", 11.97e6, 12.0e6)]
    deviations, worst = model.agreement(pairs)
    assert dict(deviations) == pytest.approx({"m40c": 0.5, "125c": -0.25})
    assert worst == pytest.approx(0.5)
    assert model.agreement(pairs[::-1])[1] == pytest.approx(0.5)
    assert model.agreement([("27c", 12.0e6, 12.03e6), ("125c", 12.0e6, 11.97e6)])[1] == pytest.approx(0.25 / 0.9975, rel=1e-6)


def test_agreement_without_a_frequency_fails():
    with pytest.raises(measure.MeasureError, match="125c"):
        model.agreement([("27c", 12e6, 12e6), ("125c", 12e6, math.nan)])
    with pytest.raises(measure.MeasureError):
        model.agreement([])


def test_clock_corners_reads_one_corner_at_27_c_and_3v3():
    points = model.clock_corners(CASES / "model_clock_corners.txt", "tt")
    assert points == pytest.approx({0: 9.38941e6, 54: 12.01786e6, 127: 15.57475e6})
    assert model.clock_corners(CASES / "model_clock_corners.txt", "slow_cold") == pytest.approx({126: 12.03737e6})
    with pytest.raises(measure.MeasureError, match="fast_hot"):
        model.clock_corners(CASES / "model_clock_corners.txt", "fast_hot")


def test_points_of_needs_every_point_asked_for():
    line = "point 64 27 3.3 1.2e7 3.8e-05 0.74 1.2"
    points = model.points_of(line, [(64, 27.0, 3.3)])
    assert points[0].frequency == 1.2e7 and points[0].tail == 3.8e-5
    with pytest.raises(measure.MeasureError, match="points"):
        model.points_of(line, [(64, 27.0, 3.3), (0, 27.0, 3.3)])
    with pytest.raises(measure.MeasureError, match="points"):
        model.points_of(line, [(63, 27.0, 3.3)])
    with pytest.raises(measure.MeasureError, match="garbled"):
        model.points_of("point 64 27 3.3 1.2e7 x 0.74 1.2", [(64, 27.0, 3.3)])


# the model itself, through iverilog and vvp

@pytest.fixture(scope="module")
def compiled(tmp_path_factory):
    return model.Model(tmp_path_factory.mktemp("model"))


def test_model_gives_the_case_files_periods(compiled):
    expected = expected_periods()
    points = compiled.run(CASES / "model_case.par", [(code, celsius, vddh) for code, celsius, vddh, _ in expected])
    for point, (_, _, _, period) in zip(points, expected):
        assert 1e9 / point.frequency == pytest.approx(period, rel=1e-5)


def test_model_solves_the_loop_through_the_swing(compiled):
    case = case_module()
    points = compiled.run(CASES / "model_case.par", [(0, 27.0, 3.3), (127, 27.0, 3.3)])
    for point, code in zip(points, (0, 127)):
        assert point.frequency == pytest.approx(case.FREQUENCY * case.ratio(code), rel=1e-5)
        assert point.tail == pytest.approx(case.TAIL * case.ratio(code) ** (1 / 0.76), rel=1e-5)


def test_parameter_file_written_from_block_tables_gives_the_known_frequency(compiled, tmp_path):
    case = case_module()
    ldo = {(supply, celsius): case.regulator(supply) for supply in (0.0, 1.0, 1.5, 3.3, 3.8) for celsius in (-45.0, 130.0)}
    generator = {}
    for celsius in range(-45, 131, 5):
        iref = case.TAIL / (case.SWING * math.exp(case.SWING_SLOPE * (celsius - 27)))
        for swing in (0.55, 0.95):
            generator[(float(celsius), swing)] = (swing * iref / case.ICOMP_SHARE, swing * iref)
    dac = {code: case.ratio(code) for code in range(128)}
    ring = {(tail, celsius): (case.VDD12, case.ring_frequency(tail, celsius), case.ring_swing(tail, celsius))
            for tail in model.RING_TAILS for celsius in model.RING_TEMPERATURES}
    shifted = case.VDD12 + model.RING_SUPPLY_STEP
    supply_point = (model.RING_SUPPLY_POINT, (shifted, case.ring_frequency(case.TAIL, 27.0, shifted),
                                              case.ring_swing(case.TAIL, 27.0, shifted)))
    path = tmp_path / "caltide.par"
    # the case's generator follows the swing itself, with no offset
    path.write_text(model.parameter_file("case", ldo, generator, dac, ring, supply_point, 1.14, offset=0.0))

    frequencies = compiled.frequencies(path, [0, 64, 127])
    for code, frequency in frequencies.items():
        assert frequency == pytest.approx(case.FREQUENCY * case.ratio(code), rel=1e-5)


def test_model_drift_trims_then_finds_the_worst_temperature(compiled):
    case = case_module()
    drift = model.model_drift(compiled, CASES / "model_case.par", 3.3)
    assert drift.found.code == 64
    assert drift.worst[0] == 125.0
    assert drift.worst[1] == pytest.approx((math.exp(case.FREQUENCY_SLOPE * 98) - 1) * 100, rel=1e-4)
    assert dict(drift.curve)[-40.0] == pytest.approx((math.exp(-case.FREQUENCY_SLOPE * 67) - 1) * 100, rel=1e-4)


@pytest.mark.parametrize("change, message", [
    (lambda text: text.replace("dac 127 ", "# dac 127 "), "dac"),
    (lambda text: text.replace("ring_grid 3 4", "ring_grid 3 5"), "off the grid"),
    (lambda text: "".join(line for line in text.splitlines(True) if not line.startswith("ring 5.6")), "ring table"),
    (lambda text: text.replace("generator 50 0.9 ", "generator 50 0.8 "), "off the grid"),
    (lambda text: text.replace("supply_up", "supply_upp"), "unknown key"),
    (lambda text: text.replace("corner case\n", ""), "corner"),
    (lambda text: "\n".join(line for line in text.splitlines() if not line.startswith("ring_supply")) + "\n", "ring_supply"),
])
def test_model_rejects_a_missing_or_garbled_parameter_file(compiled, tmp_path, change, message):
    path = tmp_path / "broken.par"
    path.write_text(change((CASES / "model_case.par").read_text()))
    with pytest.raises(measure.MeasureError, match=message):
        compiled.run(path, [(64, 27.0, 3.3)])


def test_model_without_its_parameter_file_fails(compiled, tmp_path):
    with pytest.raises(measure.MeasureError, match="cannot open"):
        compiled.run(tmp_path / "absent.par", [(64, 27.0, 3.3)])
