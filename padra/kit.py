# =============================================================================
# kit.py : SKY130 1.8 V device mismatch law read from the kit
# =============================================================================

import math
import os
import re
from dataclasses import dataclass
from pathlib import Path


class KitError(Exception):
    pass


DEVICES = ("nfet_01v8", "pfet_01v8")

# -----------------------------------------------------------------------------
# Model files
# -----------------------------------------------------------------------------

def models_folder(pdk_root=None, pdk=None):
    """The kit's continuous model folder, the one the sign-off simulates with."""
    root = pdk_root or os.environ.get("PDK_ROOT")
    name = pdk or os.environ.get("PDK", "sky130A")
    if not root:
        raise KitError("PDK_ROOT is not set")
    folder = Path(root) / name / "libs.tech" / "combined" / "continuous"
    if not folder.is_dir():
        raise KitError(f"{folder}: kit model folder missing")
    return folder


def read_text(path):
    if not path.is_file():
        raise KitError(f"{path}: model file missing")
    return path.read_text()

# -----------------------------------------------------------------------------
# Mismatch law
# -----------------------------------------------------------------------------
# sigma(delvto) = A * G(w, l) / sqrt(w * l * mult), w and l in um. The kit
# multiplies the nfet's draw by its geometry factor G, a product of three
# terms (1 + a / l)(1 + b / w)(1 + c / (w l)) written as k1 * n / l + (1 - k1)
# and so on; the pfet's draw is added after its factor, so G = 1.

@dataclass(frozen=True)
class Law:
    device: str
    area_coefficient: float
    length_terms: tuple = (0.0, 1.0)
    width_terms: tuple = (0.0, 1.0)
    area_terms: tuple = (0.0, 1.0)

    def geometry(self, width, length):
        return ((self.length_terms[0] / length + self.length_terms[1])
                * (self.width_terms[0] / width + self.width_terms[1])
                * (self.area_terms[0] / (width * length) + self.area_terms[1]))

    def sigma(self, width, length, fingers=1):
        """Threshold sigma in volts of fingers in parallel, each width by length um."""
        if width <= 0 or length <= 0 or fingers < 1:
            raise KitError(f"{self.device}: size {width} by {length} um, {fingers} fingers")
        return self.area_coefficient * self.geometry(width, length) / math.sqrt(width * length) / math.sqrt(fingers)


NUMBER = r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)"


def area_coefficient(text, path, device):
    match = re.search(rf"sw_mm_vth0_sky130_fd_pr__{device}\s*=\s*{NUMBER}", text)
    if match is None:
        raise KitError(f"{path}: no mismatch coefficient sw_mm_vth0 for {device}")
    return float(match.group(1))


def subckt_block(text, path, device):
    match = re.search(rf"^\.subckt\s+sky130_fd_pr__{device}\s.*?^\.ends", text, re.S | re.M)
    if match is None:
        raise KitError(f"{path}: no subckt sky130_fd_pr__{device}")
    return match.group(0)


def parameter(block, name, path, device):
    match = re.search(rf"^\+?\s*{name}\s*=\s*\{{([^}}]*)\}}", block, re.M)
    if match is None:
        raise KitError(f"{path}: no {name} line in subckt sky130_fd_pr__{device}")
    return match.group(1).replace(" ", "")


def factor_terms(expression, path, device):
    """The three (k * n / x + m) factors of a delvto expression, as (k * n, m)."""
    found = {}
    for variable in ("l", "w", "(w*l)"):
        pattern = rf"\({NUMBER}\*{NUMBER}/{re.escape(variable)}\+{NUMBER}\)"
        match = re.search(pattern, expression)
        if match is None:
            raise KitError(f"{path}: unparsed geometry factor in {device} delvto: {expression}")
        found[variable] = (float(match.group(1)) * float(match.group(2)), float(match.group(3)))
    return found["l"], found["w"], found["(w*l)"]


def mismatch_law(device, folder=None):
    """The kit's threshold mismatch law of device ("nfet_01v8" or "pfet_01v8")."""
    if device not in DEVICES:
        raise KitError(f"unknown device {device}")
    folder = Path(folder) if folder is not None else models_folder()
    global_path, fet_path = folder / "models_global.spice", folder / "models_fet.spice"
    coefficient = area_coefficient(read_text(global_path), global_path, device)
    block = subckt_block(read_text(fet_path), fet_path, device)
    expression = parameter(block, "delvto", fet_path, device)

    draw = f"sw_mm_vth0_sky130_fd_pr__{device}*mismatch_factor*MC_MM_SWITCH*AGAUSS(0,1.0,1)/sqrt(l*w*mult)"
    if expression.startswith("swx_vth*") and draw in parameter(block, "swx_vth", fet_path, device):
        return Law(device, coefficient, *factor_terms(expression, fet_path, device))
    if expression.endswith("+" + draw):
        return Law(device, coefficient)
    raise KitError(f"{fet_path}: unparsed {device} delvto: {expression}")
