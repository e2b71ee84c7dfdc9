"""Junction geometry tests"""

import pytest

from spice import junctions


def test_one_fin_known_answer():
    area, perimeter = junctions.geometry(1)
    assert area == pytest.approx(27e-9 * 27e-9, rel=1e-9)
    assert perimeter == pytest.approx(2 * (27e-9 + 27e-9), rel=1e-9)


def test_area_follows_fins_and_perimeter_its_edges():
    area1, perimeter1 = junctions.geometry(1)
    area4, perimeter4 = junctions.geometry(4)
    assert area4 == pytest.approx(4 * area1)
    assert perimeter4 == pytest.approx(2 * (4 * 27e-9 + 27e-9))


def test_device_line_gets_both_junctions():
    line = "M1 xp clk vdd vdd pmos_lvt w=0 l=20n nfin=4 m=2"
    out = junctions.annotate(line)
    assert out.startswith(line)
    assert "asej=2.916e-15 adej=2.916e-15 psej=2.7e-07 pdej=2.7e-07" in out


def test_renamed_osdi_device_and_kit_line():
    assert "asej=" in junctions.annotate("NM1 d g 0 0 nmos_lvt l=20n nfin=2")
    assert "psej=" in junctions.annotate("MM0 Y A VSS VSS nmos_lvt w=81.0n l=20n nfin=3")


def test_other_lines_untouched():
    for line in ("R1 a b 1k", "Cw_a a vss {cwire}", "* M1 a b c d nmos_lvt nfin=2", "xinv a b INVx1_ASAP7_75t_L"):
        assert junctions.annotate(line) == line


def test_device_without_fins_fails():
    with pytest.raises(ValueError):
        junctions.annotate("M1 d g s b nmos_lvt l=20n")


def test_zero_or_garbled_fins_fail():
    with pytest.raises(ValueError):
        junctions.geometry(0)
    with pytest.raises(ValueError):
        junctions.annotate("M1 d g s b nmos_lvt l=20n nfin=.")


def test_geometry_given_twice_fails():
    with pytest.raises(ValueError):
        junctions.annotate("M1 d g s b nmos_lvt l=20n nfin=2 asej=1e-15")
