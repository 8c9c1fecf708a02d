import os
from dataclasses import dataclass
from pathlib import Path


class KitError(ValueError):
    pass


@dataclass(frozen=True)
class Device:
    name: str
    pcell: str
    min_w_um: float
    min_l_um: float


@dataclass(frozen=True)
class Mismatch:
    a_vt_mv_um: float
    a_beta_pct_um: float
    sigma_w_nm: float
    sigma_l_nm: float


@dataclass(frozen=True)
class Corner:
    name: str
    process: str
    vdd: float
    temp: float
    passives: str


NAME = "ihp-sg13g2"

DEVICES = {
    "sg13_lv_nmos": Device("sg13_lv_nmos", "nmos", 0.15, 0.13),
    "sg13_lv_pmos": Device("sg13_lv_pmos", "pmos", 0.15, 0.13),
}

@dataclass(frozen=True)
class Passive:
    name: str
    min_w_um: float
    min_l_um: float


PASSIVES = {
    "rppd": Passive("rppd", 0.5, 0.5),
    "cap_cmim": Passive("cap_cmim", 1.14, 1.14),
}

# resistors_mod.lib and cornerRES.lib: rppd's sheet resistance by passives corner, the width that the model
# adds twice (weff and xw), the end resistance over the width, and the temperature coefficients from 27 C
RPPD_SHEET_OHM = {"typ": 260.0, "wcs": 286.0, "bcs": 234.0}
RPPD_WIDTH_OFFSET_UM = 0.012
RPPD_END_OHM_UM = 35.0
RPPD_TC1, RPPD_TC2 = 170e-6, 0.4e-6
# rppd's body capacitance to its substrate terminal, by area and by perimeter of the body and its heads
RPPD_AREA_FF_UM2, RPPD_PERIMETER_FF_UM, RPPD_HEAD_UM = 0.09, 0.025, 0.86
# capacitors_mod.lib at cap_typ, by area and by perimeter
CMIM_AREA_FF_UM2, CMIM_PERIMETER_FF_UM = 1.5, 0.04


# sg13g2_moslv_mismatch.lib: VT and current factor over the root of the area, W and L of every instance
MISMATCH = {
    "sg13_lv_nmos": Mismatch(3.9, 0.5, 4.0, 2.0),
    "sg13_lv_pmos": Mismatch(2.2, 0.33, 4.0, 2.0),
}

# the locked corners of the specification; passives "typ" loads res_typ and cap_typ
CORNERS = {
    "tt": Corner("tt", "tt", 1.2, 27.0, "typ"),
    "ss": Corner("ss", "ss", 1.08, 125.0, "wcs"),
    "ff": Corner("ff", "ff", 1.32, -40.0, "bcs"),
    "sf": Corner("sf", "sf", 1.2, 27.0, "typ"),
    "fs": Corner("fs", "fs", 1.2, 27.0, "typ"),
}

# a finger narrower than this gets no contacts from the PCell unless it is on the 10 nm grid
SMALL_FINGER_UM = 0.3
FINGER_GRID_NM = 10

# GDS layer and datatype of the drawing layers
ACTIV = (1, 0)
GATPOLY = (5, 0)
CONT = (6, 0)
METAL1 = (8, 0)
METAL1_PIN = (8, 2)
METAL1_TEXT = (8, 25)
METAL2 = (10, 0)
METAL2_PIN = (10, 2)
METAL2_TEXT = (10, 25)
PSD = (14, 0)
VIA1 = (19, 0)
NWELL = (31, 0)
BOUNDARY = (189, 0)

# layout database unit and manufacturing grid
DBU_UM = 0.001
GRID_NM = 5


def check(kit: str) -> str:
    if kit != NAME:
        raise KitError(f"kit: unknown kit '{kit}', the only kit is '{NAME}'")
    return kit


def device(model: str) -> Device:
    if model not in DEVICES:
        raise KitError(f"model: unknown device '{model}', known are {', '.join(DEVICES)}")
    return DEVICES[model]


def passive(model: str) -> Passive:
    if model not in PASSIVES:
        raise KitError(f"model: unknown passive '{model}', known are {', '.join(PASSIVES)}")
    return PASSIVES[model]


def rppd_kohm(l_um: float, w_um: float, passives: str, temp_c: float) -> float:
    """rppd's resistance in kOhm between its two ends."""
    if passives not in RPPD_SHEET_OHM:
        raise KitError(f"passives: unknown corner '{passives}', known are {', '.join(RPPD_SHEET_OHM)}")
    rise = temp_c - 27.0
    heat = 1 + RPPD_TC1 * rise + RPPD_TC2 * rise ** 2
    body = RPPD_SHEET_OHM[passives] * l_um / (w_um + RPPD_WIDTH_OFFSET_UM) * heat
    return (body + 2 * RPPD_END_OHM_UM / w_um) / 1000


def rppd_body_ff(l_um: float, w_um: float) -> float:
    """rppd's whole body capacitance to its substrate terminal, half of it at each end."""
    length = l_um + RPPD_HEAD_UM
    return RPPD_AREA_FF_UM2 * length * w_um + RPPD_PERIMETER_FF_UM * 2 * (length + w_um)


def cmim_ff(l_um: float, w_um: float) -> float:
    return CMIM_AREA_FF_UM2 * l_um * w_um + CMIM_PERIMETER_FF_UM * 2 * (l_um + w_um)


def mismatch(model: str) -> Mismatch:
    return MISMATCH[device(model).name]


def finger_ok(width_um: float) -> bool:
    nm = round(width_um * 1000, 6)
    if width_um >= SMALL_FINGER_UM:
        return abs(nm - round(nm / GRID_NM) * GRID_NM) < 1e-6
    return abs(nm - round(nm / FINGER_GRID_NM) * FINGER_GRID_NM) < 1e-6


def pdk_root() -> Path:
    root = os.environ.get("PDK_ROOT")
    if not root:
        raise KitError("PDK_ROOT: not set, it must name the folder that holds ihp-sg13g2")
    path = Path(root) / NAME
    if not path.is_dir():
        raise KitError(f"PDK_ROOT: {path} does not exist")
    return path


def ngspice_models() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "models"


def ngspice_osdi() -> Path:
    return pdk_root() / "libs.tech" / "ngspice" / "osdi"


def klayout_python() -> Path:
    return pdk_root() / "libs.tech" / "klayout" / "python"
