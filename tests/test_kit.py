# =============================================================================
# test_kit.py : mismatch law read from the kit's model files
# =============================================================================

import math

import pytest

from padra import kit
from padra.kit import KitError

# The smallest model text of the form the kit uses
GLOBAL = """.param
+ sw_mm_vth0_sky130_fd_pr__nfet_01v8 = 3.356e-03 ;  Nmos VT
+ sw_mm_vth0_sky130_fd_pr__pfet_01v8 = 5.856e-03 ;  Pmos VT
"""

FET = """.subckt  sky130_fd_pr__nfet_01v8  d g s b  mult=1
+ swx_vth = {sw_vth0_sky130_fd_pr__nfet_01v8+sw_mm_vth0_sky130_fd_pr__nfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)+sw_vth0_sky130_fd_pr__nfet_01v8_mc}
Msky130_fd_pr__nfet_01v8  d g s b nshort_model l = {l} w = {w}
+ delvto = {swx_vth*(0.008*8/l+0.992)*(0.035*7/w+0.965)*(0.001*56/(w*l)+0.999)}
.ends sky130_fd_pr__nfet_01v8
.subckt  sky130_fd_pr__pfet_01v8  d g s b  mult=1
Msky130_fd_pr__pfet_01v8  d g s b pshort_model l = {l} w = {w}
+ delvto = {(sw_vth0_sky130_fd_pr__pfet_01v8+sw_vth0_sky130_fd_pr__pfet_01v8_mc)*(0.0230*8/l+0.9770)*(0.028*7/w+0.972)*(0.0005*56/(w*l)+0.9995)+sw_mm_vth0_sky130_fd_pr__pfet_01v8*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)}
.ends sky130_fd_pr__pfet_01v8
"""


def model_folder(tmp_path, fet=FET, global_text=GLOBAL):
    (tmp_path / "models_global.spice").write_text(global_text)
    (tmp_path / "models_fet.spice").write_text(fet)
    return tmp_path


def test_installed_kit_law():
    nfet = kit.mismatch_law("nfet_01v8")
    pfet = kit.mismatch_law("pfet_01v8")
    assert nfet.area_coefficient == pytest.approx(3.356e-3)
    assert pfet.area_coefficient == pytest.approx(5.856e-3)
    assert pfet.geometry(0.42, 0.15) == 1.0
    assert nfet.geometry(1.0, 0.15) > 2.0


def test_hand_computed_sigma(tmp_path):
    nfet = kit.mismatch_law("nfet_01v8", model_folder(tmp_path))
    geometry = (0.064 / 0.15 + 0.992) * (0.245 / 1.0 + 0.965) * (0.056 / 0.15 + 0.999)
    assert nfet.sigma(1.0, 0.15) == pytest.approx(3.356e-3 * geometry / math.sqrt(0.15))
    assert nfet.sigma(1.0, 0.15, fingers=4) == pytest.approx(nfet.sigma(1.0, 0.15) / 2)
    pfet = kit.mismatch_law("pfet_01v8", model_folder(tmp_path))
    assert pfet.sigma(1.0, 0.15) == pytest.approx(5.856e-3 / math.sqrt(0.15))


def test_narrow_nfet_finger_has_larger_geometry_factor():
    nfet = kit.mismatch_law("nfet_01v8")
    assert nfet.geometry(0.5, 0.15) > nfet.geometry(2.0, 0.15)
    assert nfet.sigma(0.5, 0.15, fingers=4) > 1.5 * nfet.sigma(2.0, 0.15)


@pytest.mark.parametrize("fet, global_text, message", [
    (FET.replace("delvto = {swx_vth*", "delvto = {swx_vt*"), GLOBAL, "unparsed"),
    (FET.replace("(0.035*7/w+0.965)", "(0.035*7/W+0.965)"), GLOBAL, "unparsed geometry"),
    (FET.replace("+ delvto", "+ delvt0"), GLOBAL, "no delvto"),
    (FET.replace("/sqrt(l*w*mult)}", "/sqrt(l*w)}"), GLOBAL, "unparsed"),
    (FET.replace(".subckt  sky130_fd_pr__pfet_01v8", ".subckt  sky130_fd_pr__pfet_01v9"), GLOBAL, "no subckt"),
    (FET, GLOBAL.replace("pfet_01v8 = 5.856e-03", "pfet_01v8 = x"), "no mismatch coefficient"),
], ids=["delvto form", "factor variable", "no delvto", "draw form", "no subckt", "coefficient"])
def test_garbled_model_fails(tmp_path, fet, global_text, message):
    folder = model_folder(tmp_path, fet, global_text)
    with pytest.raises(KitError, match=message):
        kit.mismatch_law("nfet_01v8", folder)
        kit.mismatch_law("pfet_01v8", folder)


def test_missing_model_file_names_it(tmp_path):
    (tmp_path / "models_global.spice").write_text(GLOBAL)
    with pytest.raises(KitError, match="models_fet.spice: model file missing"):
        kit.mismatch_law("nfet_01v8", tmp_path)


def test_missing_kit_fails(monkeypatch):
    monkeypatch.setenv("PDK", "nokit")
    with pytest.raises(KitError, match="nokit"):
        kit.mismatch_law("nfet_01v8")


def test_unknown_device_fails():
    with pytest.raises(KitError, match="unknown device"):
        kit.mismatch_law("nfet_05v0")


def test_bad_size_fails():
    with pytest.raises(KitError):
        kit.mismatch_law("nfet_01v8").sigma(0.0, 0.15)
