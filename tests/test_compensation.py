import pytest

from caltide import compensation, measure

EXTRACTED = """.subckt caltide_ldo VDDH VBG VDD12 VSENSE VSS
X1 share_c db1 VSS VSS sg13_lv_nmos w=2u l=10u
.ends
.subckt caltide_tcgen VDD12 VSS ICOMP VBP REFOUT REFGATE
X8 VSS db1 share_c VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X9 share_c db1 VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X10 ICOMP da2 VSS VSS sg13_lv_nmos w=2u l=10u
X11 db1 db1 VSS VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=10u pre_layout=0
X12 VSS REFGATE share_c VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0
X13 share_c REFGATE VSS VSS sg13_lv_nmos w=2u l=4u m=2
X14 vr0 REFGATE VSS VSS sg13_lv_nmos w=2u l=4u
X15 ICOMP ncas share_c VSS sg13_lv_nmos w=10.75u l=1u
X16 VSS db1 sb1_c VSS sg13_lv_nmos w=2u l=10u
X17 ICOMP ncas sb1_c VSS sg13_lv_nmos w=10.5u l=1u
Cw0 ICOMP share_c 1e-15
.ends
"""


def test_pair_outputs_go_and_the_share_is_scaled():
    text, removed, scaled = compensation.without_pairs(EXTRACTED, 1.25)
    generator = text[text.index(".subckt caltide_tcgen"):]
    assert removed == 4 and scaled == 2
    assert "X8 " not in generator and "X9 " not in generator and "X10 " not in generator and "X16 " not in generator
    # the load diode, the I_0 unit, the cascode and the capacitor stay
    assert "X11 db1 db1 VSS VSS" in generator and "X14 vr0 REFGATE" in generator and "X15 ICOMP ncas" in generator
    assert "X17 ICOMP ncas sb1_c" in generator
    assert "Cw0 ICOMP share_c 1e-15" in generator
    assert "X12 VSS REFGATE share_c VSS sg13_lv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=4u pre_layout=0 m=1.25" in generator
    assert "X13 share_c REFGATE VSS VSS sg13_lv_nmos w=2u l=4u m=2.5" in generator
    # other cells are left as they are
    assert "X1 share_c db1 VSS VSS sg13_lv_nmos w=2u l=10u" in text


def test_a_generator_without_pair_outputs_fails():
    plain = "\n".join(line for line in EXTRACTED.split("\n") if " db1 " not in line and " da2 " not in line)
    with pytest.raises(measure.MeasureError, match="found 0 pair output units"):
        compensation.without_pairs(plain, 1.0)
