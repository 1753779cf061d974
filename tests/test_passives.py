import re
import shutil

import pytest

from sg13analog.sizing import passives


FILES = ("cornerRES.lib", "resistors_mod.lib", "cornerCAP.lib", "capacitors_mod.lib", "sg13g2_moslv_mismatch.lib")


@pytest.fixture
def models(tmp_path):
    folder = tmp_path / "models"
    folder.mkdir()
    for name in FILES:
        shutil.copy(passives.models_folder() / name, folder / name)
    return folder


def edit(folder, name, old, new):
    path = folder / name
    text = path.read_text()
    assert old in text
    path.write_text(text.replace(old, new, 1))


# values by hand

@pytest.mark.parametrize("corner, temp, hand", [
    ("bcs", 125.0, 1020 / 1360 * (1 - 2300e-6 * 98 + 2.1e-6 * 98 ** 2)),
    ("wcs", -40.0, 1700 / 1360 * (1 + 2300e-6 * 67 + 2.1e-6 * 67 ** 2)),
    ("typ", 27.0, 1.0),
])
def test_rhigh_factor(corner, temp, hand):
    assert passives.kit()["rhigh"].factor(corner, temp) == pytest.approx(hand, rel=1e-12)


def test_cmim_plate():
    assert passives.kit()["cmim"].capacitance(9.0, 9.0, "typ", 27.0) == pytest.approx(81 * 1.5e-15 + 36 * 40e-18,
                                                                                       rel=1e-12)


def test_rppd_unit():
    # body over the drawn width plus 6 nm from the subcircuit and 6 nm from the card, and two 35 ohm um heads
    assert passives.kit()["rppd"].resistance(1.0, 4.0, "typ", 27.0) == pytest.approx(260 * 4 / (1 + 0.012) + 2 * 35,
                                                                                     rel=1e-12)


@pytest.mark.parametrize("size", [(0.0, 4.0), (1.0, -4.0)])
def test_resistor_of_no_size_fails(size):
    with pytest.raises(ValueError, match="must be positive"):
        passives.kit()["rppd"].resistance(*size, "typ", 27.0)


# the model files

def test_copy_reads_like_the_kit(models):
    assert passives.kit(models) == passives.kit()
    assert passives.mismatch("pmos", models) == passives.mismatch("pmos")
    assert passives.mismatch("pmos", models).threshold == 2.2e-3


@pytest.mark.parametrize("name, old, new, message", [
    ("cornerRES.lib", ".LIB res_bcs\n  .param rsh_rhigh = 1020\n", ".LIB res_bcs\n", "res_bcs: no value of rsh_rhigh"),
    ("cornerRES.lib", ".LIB res_wcs\n  .param rsh_rhigh = 1700", ".LIB res_wcs\n  .param rsh_rhigh = 17.0.0",
     "rsh_rhigh: '17.0.0' is not a number"),
    ("cornerCAP.lib", ".param cap_carea = 1.5E-15", ".param cap_carea = 1.5E-1.5", "'1.5E-1.5' is not a number"),
    ("resistors_mod.lib", "+tc1=170e-6\n", "", "res_rppd: no value of tc1"),
    ("resistors_mod.lib", "+weff=w-0.04e-6\n", "", "no width offset (weff) in the subcircuit rhigh"),
    ("capacitors_mod.lib", " CJSW=40E-18", "", "cmim_core has no CJSW"),
])
def test_kit_file_without_a_value_fails(models, name, old, new, message):
    edit(models, name, old, new)
    with pytest.raises(passives.KitError, match=re.escape(message)):
        passives.kit(models)


def test_missing_section_is_named(models):
    edit(models, "cornerCAP.lib", ".LIB cap_bcs\n", ".LIB cap_bsc\n")
    with pytest.raises(passives.KitError, match=re.escape("no section .LIB cap_bcs")):
        passives.kit(models)


def test_section_without_its_end_fails(models):
    edit(models, "cornerCAP.lib", ".ENDL cap_typ\n", "")
    with pytest.raises(passives.KitError, match="cap_typ"):
        passives.kit(models)


@pytest.mark.parametrize("old, new, message", [
    (".param sg13g2_lv_pmos_delvto_mm  = 0.0022\n", "", "sg13g2_lv_pmos_delvto_mm is set 0 times, not once"),
    (".param sg13g2_lv_pmos_dw_mm      = 4e-9", ".param sg13g2_lv_pmos_dw_mm      = 4e-9x",
     "sg13g2_lv_pmos_dw_mm is set 0 times, not once"),
    (".param sg13g2_lv_pmos_dl_mm      = 2e-9\n",
     ".param sg13g2_lv_pmos_dl_mm      = 2e-9\n.param sg13g2_lv_pmos_dl_mm      = 3e-9\n",
     "sg13g2_lv_pmos_dl_mm is set 2 times, not once"),
])
def test_mismatch_file_without_a_value_fails(models, old, new, message):
    edit(models, "sg13g2_moslv_mismatch.lib", old, new)
    with pytest.raises(passives.KitError, match=re.escape(message)):
        passives.mismatch("pmos", models)


def test_missing_folder_fails(tmp_path):
    with pytest.raises(passives.KitError, match="cornerRES.lib: cannot be read"):
        passives.kit(tmp_path / "absent")
    with pytest.raises(passives.KitError, match="sg13g2_moslv_mismatch.lib: cannot be read"):
        passives.mismatch("nmos", tmp_path / "absent")


def test_missing_kit_root_fails(monkeypatch):
    monkeypatch.delenv("PDK_ROOT")
    with pytest.raises(passives.KitError, match="PDK_ROOT is not set"):
        passives.models_folder()
