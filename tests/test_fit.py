import pytest

from caltide import clock, estimate, fit, measure

GENERATOR = """.subckt caltide_tcgen VDD12 VSS ICOMP VBP REFOUT REFGATE
XRL27 lad27 lad26 VSS rppd w=0.5u l=10u m=1 b=0
XRL26 lad26 vr1 VSS rppd w=0.5u l=10u m=1 b=0
XRL25 vr1 lad24 VSS rppd w=0.5u l=10u m=1 b=0
XR0 VDD12 vr0 VSS rppd w=1u l=214u m=1 b=0
XMB1 db1 vr1 ts1 ts1 sg13_lv_pmos w=10u l=1u ng=1 m=1
XMSZ1 share_c REFGATE VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMSZ2 share_c REFGATE VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1
XMSB1_1 sb1_c db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMSB1_2 sb1_c db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMSB1_3 sb1_c db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
.ends
"""


def lines_of(text, prefix):
    return [line for line in text.splitlines() if line.startswith(prefix)]


def test_variant_moves_the_tap_and_counts_the_units():
    text = fit.edited(GENERATOR, {"tap1": 27, "out1": 5, "share": 1})
    assert lines_of(text, "XMB1 ") == ["XMB1 db1 lad27 ts1 ts1 sg13_lv_pmos w=10u l=1u ng=1 m=1"]
    assert [line.split()[0] for line in lines_of(text, "XMSB1_")] == [f"XMSB1_{unit}" for unit in range(1, 6)]
    assert lines_of(text, "XMSZ") == ["XMSZ1 share_c REFGATE VSS VSS sg13_lv_nmos w=2u l=4u ng=1 m=1"]


def test_divider_keeps_the_reference_resistance_and_sets_the_offset():
    text = fit.edited(GENERATOR, {"offset_units": 5})
    upper, lower = lines_of(text, "XRDA"), lines_of(text, "XRDB")
    assert (len(upper), len(lower)) == (5, 35)
    assert upper[0].split()[1] == "VDD12" and upper[-1].split()[2] == "r0top"
    assert lower[0].split()[1] == "r0top" and lower[-1].split()[2] == "VSS"
    assert fit.offset_of({"offset_units": 5}) == pytest.approx(0.15)
    # R_0 plus the divider's Thevenin resistance, in squares, against 214 squares scaled by (0.66 - 0.15) / 0.66
    length = float(lines_of(text, "XR0 ")[0].split("l=")[1].split("u")[0])
    assert length + 21.4 * 5 * 35 / 40 == pytest.approx(214 * 0.51 / 0.66, abs=0.01)


def test_no_divider_leaves_r0_as_drawn():
    assert lines_of(fit.edited(GENERATOR, {"offset_units": 0}), "XR0 ") == lines_of(GENERATOR, "XR0 ")


def test_a_missing_device_fails():
    with pytest.raises(measure.MeasureError):
        fit.edited(GENERATOR.replace("XMB1 ", "XMA1 "), {"tap1": 26})
    with pytest.raises(measure.MeasureError):
        fit.edited(GENERATOR, {"tap1": 40})


def fit_table(path, corner, rows):
    header = " variant code freq_mhz worst_temp_c drift_pct " + " ".join(f"dev_{t:g}c" for t in clock.TEMPERATURES)
    body = [f" {name} {code} {frequency} 125 {drift} " + " ".join("0" for _ in clock.TEMPERATURES)
            for name, code, frequency, drift in rows]
    path.write_text("\n".join([f"{corner}: model drift", header, *body]) + "\n")
    return path


def test_rank_takes_the_worst_corner_against_its_limit_in_either_order(tmp_path, capsys):
    tt = fit_table(tmp_path / "tt.txt", "tt", [("a", 64, 12.0, 0.9), ("b", 64, 12.0, 0.3)])
    hot = fit_table(tmp_path / "hot.txt", "fast_hot", [("a", 10, 12.0, 0.3), ("b", 10, 12.0, 1.2)])
    for paths in ([tt, hot], [hot, tt]):
        fit.rank([str(path) for path in paths])
        rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
        assert [(row[0], float(row[1])) for row in rows] == [("b", pytest.approx(0.8)), ("a", pytest.approx(0.9))]


def test_rank_rules_out_a_code_at_the_end_or_a_trim_off_target(tmp_path, capsys):
    tt = fit_table(tmp_path / "tt.txt", "tt", [("end", 127, 12.0, 0.1), ("off", 64, 12.1, 0.1), ("good", 64, 12.0, 0.5)])
    fit.rank([str(tt)])
    rows = [line.split() for line in capsys.readouterr().out.splitlines()[2:]]
    assert [(row[0], row[-1]) for row in rows] == [("good", "no"), ("end", "yes"), ("off", "yes")]


def test_garbled_fit_table_fails(tmp_path):
    path = tmp_path / "tt.txt"
    path.write_text("tt: model drift\n variant code\n a 64 12.0\n")
    with pytest.raises(measure.MeasureError):
        fit.read_table(path)


def offsets_table(path, corner, rows):
    temperatures = [-40.0, 27.0, 125.0]
    header = " v_off_v  code  freq_mhz  drift_pct  tail_27c_ua  tail_125c_ua  " + "  ".join(
        f"dev_{clock.name_of(t)}c" for t in temperatures)
    body = [f"{offset} {code} 12.0 0.5 30 25 " + " ".join(str(value) for value in curve) for offset, code, curve in rows]
    path.write_text("\n".join([f"{corner}: model", header, *body]) + "\n")
    return path


def test_offsets_table_reads_its_curves(tmp_path):
    path = offsets_table(tmp_path / "o.txt", "tt", [(0.0, 64, (0.1, 0.0, -0.3)), (0.2, 60, (0.2, 0.0, 0.4))])
    table = estimate.read_offsets(path)
    assert table[0.2] == (60, {-40.0: 0.2, 27.0: 0.0, 125.0: 0.4})
    assert estimate.apart(table[0.2][1], table[0.0][1], [-40.0, 27.0, 125.0]) == pytest.approx(0.7)
    assert estimate.apart(table[0.0][1], table[0.2][1], [-40.0, 27.0, 125.0]) == pytest.approx(0.7)


def test_garbled_offsets_table_fails(tmp_path):
    path = offsets_table(tmp_path / "o.txt", "tt", [(0.0, 64, (0.1, 0.0, -0.3))])
    path.write_text(path.read_text().replace(" -0.3", ""))
    with pytest.raises(measure.MeasureError):
        estimate.read_offsets(path)
