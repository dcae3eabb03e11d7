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


def test_without_pairs_removes_the_three_pair_outputs_of_the_generator_only(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(GENERATOR)
    text = pathlib.Path(clock.without_pairs(netlist, tmp_path)).read_text()
    assert "XMCZ ICOMP" in text
    assert text.count("XMS") == 1
    assert "XMS1 ICOMP n1" in text


def test_without_pairs_needs_all_three(tmp_path):
    netlist = tmp_path / "cells.spice"
    netlist.write_text(GENERATOR.replace("XMSB3_1 ICOMP db3", "XMSB9_1 ICOMP db9"))
    with pytest.raises(measure.MeasureError, match="of the three"):
        clock.without_pairs(netlist, tmp_path)
