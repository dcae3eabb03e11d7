import pathlib

import pytest

from caltide import clock, measure

CASES = pathlib.Path(__file__).parent / "cases"

GENERATOR = """.subckt caltide_tcgen VDD12 VSS ICOMP VLOW REFOUT REFGATE
XMSB1_1 ICOMP db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMSB1_2 ICOMP db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMSA2_1 ICOMP da2 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMSB3_1 ICOMP db3 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1
XMCZ ICOMP ncas share_c VSS sg13_lv_nmos w=37.5u l=1u ng=4 m=1
.ends
.subckt caltide_ring VDD12 VSS VBN VBP OUTP OUTN
XMS1 ICOMP n1 VSS VSS sg13_lv_nmos w=1u l=1u ng=1 m=1
.ends
"""


def test_supply_current_is_the_mean_drawn_from_vddh():
    assert clock.supply_current(CASES / "point_12mhz.txt", 1e-6, 2e-6) == pytest.approx(0.35e-3, rel=1e-9)


def test_deck_sets_the_code_bit_by_bit():
    text = clock.deck("project", "header.spice", "cells.spice", 37, -40.0, 3.0, 1.2)
    assert "bit0=1 bit1=0 bit2=1 bit3=0 bit4=0 bit5=1 bit6=0" in text
    assert ".temp -40.0" in text and "vddh=3.0" in text


def test_deck_sets_the_method_and_step_limit_or_keeps_the_configuration_s_method():
    text = clock.deck("project", "header.spice", "cells.spice", 64, 27.0, 3.3, 1.2)
    assert f".options klu method={clock.METHOD}" in text.splitlines()
    assert f"tran 0.2n {clock.STOP} 0 {clock.STEP_LIMIT}" in text.splitlines()
    text = clock.deck("project", "header.spice", "cells.spice", 64, 27.0, 3.3, 1.2, step_limit=1e-10, method=None)
    assert ".options klu" in text.splitlines()
    assert f"tran 0.2n {clock.STOP} 0 1e-10" in text.splitlines()


DAC = """.subckt caltide_trimdac VDD12 VSS ICOMP IREF trim0 trim1 trim2 trim3 trim4 trim5 trim6
XMU1_1 IREF gate1 VDD12 VDD12 sg13_lv_pmos w=0.7u l=14u ng=1 m=1
XMU1_2 IREF gate1 VDD12 VDD12 sg13_lv_pmos w=0.7u l=14u ng=1 m=1
XMU0_1 IREF gate0 VDD12 VDD12 sg13_lv_pmos w=0.7u l=14u ng=1 m=1
XCWO IREF VSS cparasitic C=30f
.ends
"""



def merged(tmp_path, netlist_text, header_text):
    """The text of merged_units' copy of a netlist, with a header of one line."""
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(netlist_text)
    header.write_text(header_text + "\n")
    return pathlib.Path(clock.merged_units(netlist, header, tmp_path)).read_text()


def test_merged_units_joins_identical_devices_of_the_dac(tmp_path):
    text = merged(tmp_path, GENERATOR + DAC, ".lib models/cornerMOSlv.lib mos_tt")
    assert "XMU1_1 IREF gate1 VDD12 VDD12 sg13_lv_pmos w=0.7u l=14u ng=1 m=2" in text
    assert "XMU1_2" not in text
    assert "XMU0_1 IREF gate0 VDD12 VDD12 sg13_lv_pmos w=0.7u l=14u ng=1 m=1" in text
    assert "XCWO IREF VSS cparasitic C=30f" in text


EXTRACTED = """.subckt caltide_tcgen VDD12 VSS ICOMP VBP REFOUT REFGATE
X8 VSS db1 ICOMP VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X9 VSS db1 ICOMP VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X10 VSS db1 ICOMP VSS sg13_lv_nmos ad=0.5p pd=3.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X11 ICOMP ncas share_c VSS sg13_lv_nmos w=8u l=1u m=4
X12 ICOMP ncas share_c VSS sg13_lv_nmos w=8u l=1u m=4
X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.49n ps=5.8m w=2u l=10u pre_layout=0
XR1 VDD12 lad95 VSS rppd w=1u l=20u m=1 b=0
Cw0 ICOMP REFGATE 4.35e-14
.ends
"""


def test_merged_units_joins_identical_devices_of_the_extracted_generator(tmp_path):
    text = merged(tmp_path, EXTRACTED + DAC, ".lib models/cornerMOSlv.lib mos_ff")
    # the two equal units become one; other areas, a multiplier other than 1, R and C stay; the dummy goes
    kept = ["X8 VSS db1 ICOMP VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0 m=2",
            "X10 VSS db1 ICOMP VSS sg13_lv_nmos ad=0.5p", "X11 ICOMP ncas share_c VSS sg13_lv_nmos w=8u l=1u m=4",
            "X12 ICOMP ncas share_c VSS sg13_lv_nmos w=8u l=1u m=4", "XR1 VDD12 lad95 VSS rppd", "Cw0 ICOMP REFGATE 4.35e-14"]
    assert [line for line in kept if line not in text] == []
    assert [name for name in ("X9 ", "X2 ") if name in text] == []


def test_merged_units_leaves_other_cells_as_they_are(tmp_path):
    text = merged(tmp_path, GENERATOR.replace("caltide_tcgen", "caltide_rbias") + DAC, ".lib models/cornerMOSlv.lib mos_ff")
    assert "XMSB1_2 ICOMP db1 VSS VSS sg13_lv_nmos w=2u l=10u ng=1 m=1" in text
    assert text.count("m=2") == 1


def test_merged_units_keeps_every_unit_under_mismatch(tmp_path):
    netlist, header = tmp_path / "cells.spice", tmp_path / "header.spice"
    netlist.write_text(GENERATOR + DAC)
    header.write_text(".lib models/cornerMOSlv.lib mos_tt_mismatch\n")
    assert clock.merged_units(netlist, header, tmp_path) == netlist


class Runs:
    """Stands in for ngspice: each call takes the next outcome and records its record length and step limit."""

    def __init__(self, outcomes):
        self.outcomes, self.calls, self.netlists = list(outcomes), [], []

    def __call__(self, folder, code, temperature, supply, stop, step_limit, netlist):
        self.calls.append((stop, step_limit))
        self.netlists.append(netlist)
        outcome = self.outcomes.pop(0)
        if isinstance(outcome, Exception):
            raise outcome
        (folder / "clock.txt").write_text((CASES / "point_12mhz.txt").read_text())
        return measure.Clock(12e6, 0.5, 1e-6, 2e-6, 1e-6)


def bench_with(tmp_path, outcomes):
    bench = clock.Bench.__new__(clock.Bench)
    bench.folder, bench.done, bench.cpu, bench.step_limit = tmp_path, {}, {}, clock.STEP_LIMIT
    bench.plain, bench.netlist = "cells.spice", "merged_cells.spice"
    bench.run = Runs(outcomes)
    (tmp_path / "code5_27C_3.3V").mkdir()
    return bench


def test_a_stalled_point_runs_once_more_with_another_step_limit(tmp_path):
    bench = bench_with(tmp_path, [measure.Stalled("timestep too small"), None])
    clock_found, _ = bench.point(5, 27.0, 3.3)
    assert clock_found.frequency == 12e6
    assert bench.run.calls == [(clock.STOP, clock.STEP_LIMIT), (clock.STOP, clock.RETRY_STEP_LIMIT)]


def test_a_point_that_stalls_twice_fails(tmp_path):
    bench = bench_with(tmp_path, [measure.Stalled("first"), measure.Stalled("second"), None])
    with pytest.raises(measure.Stalled, match="second"):
        bench.point(5, 27.0, 3.3)


def test_a_point_without_operating_point_runs_once_more_unmerged(tmp_path):
    bench = bench_with(tmp_path, [measure.NoOperatingPoint("initial timepoint"), None])
    bench.point(5, 27.0, 3.3)
    assert bench.run.netlists == ["merged_cells.spice", "cells.spice"]
    assert bench.run.calls == [(clock.STOP, clock.STEP_LIMIT)] * 2


def test_a_point_without_operating_point_twice_fails(tmp_path):
    bench = bench_with(tmp_path, [measure.NoOperatingPoint("first"), measure.NoOperatingPoint("second"), None])
    with pytest.raises(measure.NoOperatingPoint, match="second"):
        bench.point(5, 27.0, 3.3)


def test_an_unsettled_point_runs_once_more_for_longer(tmp_path):
    bench = bench_with(tmp_path, [measure.NotSettled("few edges"), None])
    bench.point(5, 27.0, 3.3)
    assert bench.run.calls == [(clock.STOP, clock.STEP_LIMIT), (clock.LONG_STOP, clock.STEP_LIMIT)]


def test_other_failures_are_not_run_again(tmp_path):
    bench = bench_with(tmp_path, [measure.MeasureError("runt"), None])
    with pytest.raises(measure.MeasureError, match="runt"):
        bench.point(5, 27.0, 3.3)
    assert len(bench.run.calls) == 1


@pytest.mark.parametrize("line, expected", [
    ("X2 VSS VSS VSS VSS sg13_lv_nmos ad=0.68p w=2u l=10u pre_layout=0", True),
    ("X9 VSS VSS VSS rppd l=20u w=1u", True),
    ("X0 VSS db2 db2 VSS sg13_lv_nmos ad=0.68p w=2u l=10u", False),
    ("X7 lad3 lad4 VSS rppd l=20u w=1u", False),
    ("C12 VSS VSS 1f", False),
])
def test_shorted_finds_devices_with_every_terminal_on_one_net(line, expected):
    assert clock.shorted(line) is expected
