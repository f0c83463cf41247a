"""Tests of the corner parameters that the model reads from the kit."""

import os
from pathlib import Path

import pytest

from shemta import corner, model

CASES = Path(__file__).parent / "cases"
KIT_CAP = Path(os.environ.get("PDK_ROOT", "/nonexistent")) / "ihp-sg13g2/libs.tech/ngspice/models/cornerCAP.lib"


def header(tmp_path, section, library=CASES / "cornerCAP.lib"):
    path = tmp_path / "header.sp"
    path.write_text(f"* run\n.lib {library} {section}\n.temp 27\n")
    return path


def test_area_law_of_each_section_in_the_case_file(tmp_path):
    assert corner.mim_area_from_header(header(tmp_path, "cap_typ")) == pytest.approx(1.5e-15)
    assert corner.mim_area_from_header(header(tmp_path, "cap_wcs")) == pytest.approx(1.8e-15)
    assert corner.mim_area_from_header(header(tmp_path, "cap_bcs")) == pytest.approx(1.2e-15)


def test_kit_worst_case_is_the_larger_capacitance(tmp_path):
    assert KIT_CAP.is_file(), f"no {KIT_CAP}"
    worst = corner.mim_area_from_header(header(tmp_path, "cap_wcs", KIT_CAP))
    best = corner.mim_area_from_header(header(tmp_path, "cap_bcs", KIT_CAP))
    assert worst == pytest.approx(1.1 * 1.5e-15)
    assert best == pytest.approx(0.9 * 1.5e-15)


def test_unit_capacitance_follows_the_area_law():
    typical = model.mim_farad(7.2, 7.2)
    worst = model.mim_farad(7.2, 7.2, 1.1 * 1.5e-15)
    perimeter = 4 * 7.2 * model.MIM_PERIMETER_F_PER_UM
    assert typical == pytest.approx(7.2 * 7.2 * 1.5e-15 + perimeter)
    assert worst - perimeter == pytest.approx(1.1 * (typical - perimeter))


def test_section_without_an_area_law_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no cap_carea"):
        corner.mim_area_from_header(header(tmp_path, "cap_broken"))


def test_missing_section_fails(tmp_path):
    with pytest.raises(RuntimeError, match="no cap_carea"):
        corner.mim_area_from_header(header(tmp_path, "cap_nokit"))


def test_header_without_a_cap_library_fails(tmp_path):
    path = tmp_path / "header.sp"
    path.write_text("* run\n.temp 27\n")
    with pytest.raises(RuntimeError, match="not one"):
        corner.mim_area_from_header(path)
