import json
import math
from dataclasses import dataclass
from pathlib import Path

from fukara import chars, kit, predict
from fukara.record import (BOOSTER_GROUPS, COMPARATOR_GROUPS, OFFSET_GROUPS, RATIO_GROUPS, DeviceGroup, FolderRecord,
                           Made, parse)

DEVICE = "sg13_lv_pmos"
# the copier is judged at the ss corner for headroom and settling, and at tt for mismatch
NEEDED = ("mos_ss", "mos_tt")
# the folder's bench load, 10 kOhm from out to vdd / 2
LOAD_KOHM = 10.0
# the copier's share of the breakpoint sigma at the highest breakpoint, and the headroom margin of the IX stack
COPIER_SIGMA_BUDGET_UA = 0.095
HEADROOM_MARGIN_MV = 1000 * predict.HEADROOM_MARGIN_V
SETTLING_BAND_UA = 0.16
# saturation quantities (gm/ID, vdsat, Cgg/W) are looked up at this VDS, near the copier's own
SATURATION_VDS_V = 0.3
# the mismatch rows run at the lowest supply, 1.08 V at a nominal 1.2 V
MISMATCH_SUPPLY_SHARE = kit.CORNERS["ss"].vdd / kit.CORNERS["tt"].vdd
# copier devices of 4 units of 2 fingers, cascodes of 1 unit of 4 fingers, as the layout draws them
COPIER_UNITS, COPIER_FINGERS = 4, 2
CASCODE_UNITS, CASCODE_FINGERS = 1, 4
# finger widths from the narrowest that holds the layout's routing tracks, on a 50 nm step
COPIER_FINGER_UM = (2.8, 10.0)
CASCODE_FINGER_UM = (5.0, 25.0)
FINGER_STEP_UM = 0.05
COPIER_L_UM = (0.5, 2.0)
CASCODE_L_UM = (0.25, 1.0)
L_STEP_UM = 0.05
# gate lines within this share of the smallest count as equal, and the smallest cascode is taken among them
GATE_LINE_TOLERANCE = 0.01
DIGITS = 4

# the boosters of the booster study; the record's copier uses BOOSTER_CHOICE
BOOSTER_CHOICE = "offset"
BOOSTER_SENSE_UNITS = 4
# the ratio booster's compare units against the mirror's, and the offset booster's bias current over one
# sense group's current at full scale
BOOSTER_RATIO_UNITS = 5
BOOSTER_OFFSET_SHARE = 0.25
# the dead zone in sigmas of the comparison's own mismatch, at 20 uA, tt and the mismatch rows' supply
BOOSTER_REST_SIGMAS = 4.5
# the passive loop of gate line and fast node must not ring at ff with res_bcs, which bounds the resistor
BOOSTER_DAMPING = 1.0
# fast's capacitance besides the sense copies' gates (input device, input cascode, clamps and half the resistor),
# an estimate; with it the offset booster's fast node comes 8 fF above the booster study's ac admittance at ss
BOOSTER_FAST_FIXED_FF = 30.0
# the boosted part of the rise, which sets the drive from the gate line's charge
BOOSTER_RISE_NS = 14.0
BOOSTER_SENSE_W_UM = (0.15, 2.0)
BOOSTER_INPUT_GM_ID = 11.0
BOOSTER_INPUT_L_UM = 0.3
# the step that the clamps carry when fast dips, and the fixed groups (W, L in um)
BOOSTER_STEP_UA = 20.0
# the offset booster's pull units, which set the taper of its drive below the limit
BOOSTER_PULL_UNITS = 4
BOOSTER_FIXED = {
    "clamp": (1.0, 0.13), "mirror": (0.15, 2.0), "compare": (0.15, 2.0), "excess": (0.3, 0.5), "pull": (0.15, 0.5),
    "enable_n": (2.0, 0.13), "enable_p": (0.15, 1.0), "switch": (2.0, 0.5), "offset": (0.3, 4.0), "limit": (0.3, 4.0),
    "excess_up": (0.3, 0.5), "turn": (0.3, 0.5), "turn_diode": (0.6, 0.5), "pull_up": (0.3, 0.5),
    "buffer_n": (2.0, 0.13), "buffer_p": (0.15, 1.0), "switch_up": (1.0, 0.5),
}
WIDTH_STEP_UM = 0.05

# the comparator as chosen by the comparator study: the feedback inverter's current at its trip point at ss,
# reached by widening its devices at fixed L, and the breakpoint budget's comparator line, which sets RC
COMPARATOR_CURRENT_UA = 1.6
COMPARATOR_SIGMA_BUDGET_UA = 0.028
# gm RC at the corner of lowest gm, since Zt passes through zero where gm RC = 1
COMPARATOR_GM_RC = 3.0
# the feedback inverter's shape, whose widths scale together, and the fixed parts: sense inverters with trip
# points either side of it, clamps, output inverters (W, L in um)
COMPARATOR_SHAPE = {"inverter_n": (0.15, 2.0), "inverter_p": (0.5, 1.0)}
COMPARATOR_FIXED = {
    "output_n": (0.15, 0.5), "output_p": (0.3, 0.5),
    "sense_low_n": (0.15, 2.0), "sense_low_p": (0.5, 2.0),
    "sense_high_n": (0.15, 2.0), "sense_high_p": (1.0, 1.0),
    "clamp_up": (2.0, 0.13), "clamp_down": (4.0, 0.13),
}
RPPD_W_UM = 0.5
RPPD_STEP_UM = 1.0
CMIM_SIDE_UM = 1.14
FINE_STEP_UM = 0.01


class SizeError(ValueError):
    pass


@dataclass(frozen=True)
class Request:
    folds: int
    fold_current_ua: float
    vdd: float
    keep_alive_ua: float

    def check(self) -> None:
        if self.folds < 2:
            raise SizeError(f"folds: at least 2, not {self.folds}")
        if not self.fold_current_ua > 0:
            raise SizeError(f"fold-current: must be positive, not {self.fold_current_ua:g} uA")
        if not self.vdd > 0:
            raise SizeError(f"vdd: must be positive, not {self.vdd:g} V")
        # the rise settling prediction starts from Ika, so a copier without it cannot be sized
        if not self.keep_alive_ua > 0:
            raise SizeError(f"keep-alive: must be positive, not {self.keep_alive_ua:g} uA, since the record's "
                            f"rise settling is predicted from Ika")

    @property
    def full_scale_ua(self) -> float:
        return (self.folds + 1) * self.fold_current_ua + self.keep_alive_ua

    @property
    def breakpoint_ua(self) -> float:
        """The copier current at the highest breakpoint, (N - 1) IF plus Ika, where its error is largest."""
        return (self.folds - 1) * self.fold_current_ua + self.keep_alive_ua

    @property
    def ss_supply_v(self) -> float:
        return self.vdd * MISMATCH_SUPPLY_SHARE

    @property
    def stack_room_mv(self) -> float:
        """vdd at ss less the highest out, vdd / 2 plus the largest output of 2 IF into the load."""
        out = self.ss_supply_v / 2 + 2 * self.fold_current_ua * LOAD_KOHM * 1e-3
        return 1000 * (self.ss_supply_v - out)


def _load_table(folder: Path, device: str, section: str, user: str) -> chars.Table:
    path = Path(folder) / chars.file_name(device, section)
    if not path.exists():
        raise SizeError(f"{path}: no table of {device} at {section}, which {user} needs; "
                        f"fukara chars --device {device} --corners {section} writes it")
    table = chars.load(path)
    if (table.device, table.section) != (device, section):
        raise SizeError(f"{path}: holds {table.device} at {table.section}, not {device} at {section}")
    return table


def load_tables(folder: Path) -> dict[str, chars.Table]:
    tables = {section: _load_table(folder, DEVICE, section, "the copier") for section in NEEDED}
    tables["nmos_ss"] = _load_table(folder, "sg13_lv_nmos", "mos_ss", "the comparator")
    tables["nmos_tt"] = _load_table(folder, "sg13_lv_nmos", "mos_tt", "the comparator")
    tables["mos_ff"] = _load_table(folder, DEVICE, "mos_ff", "the booster")
    return tables


def _grid(bounds: tuple[float, float], step: float) -> list[float]:
    count = round((bounds[1] - bounds[0]) / step)
    return [round(bounds[0] + k * step, 3) for k in range(count + 1)]


def copier_group(finger_um: float, l_um: float) -> DeviceGroup:
    return DeviceGroup(model=DEVICE, w_um=round(finger_um * COPIER_FINGERS, 3), l_um=l_um,
                       fingers=COPIER_FINGERS, units=COPIER_UNITS)


def cascode_group(finger_um: float, l_um: float) -> DeviceGroup:
    return DeviceGroup(model=DEVICE, w_um=round(finger_um * CASCODE_FINGERS, 3), l_um=l_um,
                       fingers=CASCODE_FINGERS, units=CASCODE_UNITS)


def _current_span(table: chars.Table, groups: list[DeviceGroup]) -> tuple[float, float]:
    """The least and the most current in uA that every group can look up in the table at SATURATION_VDS_V."""
    least, most = 0.0, math.inf
    for group in groups:
        low, high = table.current_span(group.l_um, SATURATION_VDS_V)
        least, most = max(least, low * group.total_w_um), min(most, high * group.total_w_um)
    return least, most


def current_spans(tables: dict[str, chars.Table]) -> dict[str, tuple[float, float]]:
    """The copier currents that the search can look up, at full scale at ss and at the breakpoint at tt."""
    copier_list = [copier_group(finger, l_um) for l_um in _grid(COPIER_L_UM, L_STEP_UM)
                   for finger in _grid(COPIER_FINGER_UM, FINGER_STEP_UM)]
    cascode_list = [cascode_group(finger, l_um) for l_um in _grid(CASCODE_L_UM, L_STEP_UM)
                    for finger in _grid(CASCODE_FINGER_UM, FINGER_STEP_UM * 5)]
    full = [_current_span(tables["mos_ss"], copier_list), _current_span(tables["mos_ss"], cascode_list)]
    return {"full": (max(span[0] for span in full), min(span[1] for span in full)),
            "breakpoint": _current_span(tables["mos_tt"], copier_list)}


# each lookup of the search is at a copier current of (N + offset) IF + Ika, at its corner
SHARES = {"full": (1, "(N + 1) IF + Ika", "ss"), "breakpoint": (-1, "(N - 1) IF + Ika", "tt")}


def fold_current_range(folds: int, keep_alive_ua: float, spans: dict[str, tuple[float, float]]) -> tuple[float, float]:
    """The fold currents in uA that can be sized at this fold count and keep-alive current.

    Every lookup of the search must lie inside the tables, and the full-scale step (N + 1) IF must
    exceed the settling band, or the rise settling time has no end point."""
    # just above the band, since the settling prediction needs a step larger than the band
    low, high = SETTLING_BAND_UA / (folds + 1) * (1 + 1e-9), math.inf
    for name, (offset, _, _) in SHARES.items():
        least, most = spans[name]
        low = max(low, (least - keep_alive_ua) / (folds + offset))
        high = min(high, (most - keep_alive_ua) / (folds + offset))
    return low, high


def _shown(value: float, rounding) -> str:
    """value at 3 significant digits, rounded towards the inside of a range."""
    step = 10.0 ** (math.floor(math.log10(value)) - 2)
    return f"{rounding(value / step) * step:.3g}"


def _range_text(folds: int, keep_alive_ua: float, spans: dict[str, tuple[float, float]]) -> str:
    low, high = fold_current_range(folds, keep_alive_ua, spans)
    return f"{_shown(low, math.ceil)} to {_shown(high, math.floor)} uA"


def check_fold_current(request: Request, spans: dict[str, tuple[float, float]]) -> None:
    """Refuses a fold current that cannot be sized, naming folds when fewer folds would fit."""
    current, ika = request.fold_current_ua, request.keep_alive_ua

    def fits(folds):
        low, high = fold_current_range(folds, ika, spans)
        return low <= current <= high

    if fits(request.folds):
        return
    low, high = fold_current_range(2, ika, spans)
    if high <= low:
        raise SizeError(f"keep-alive: {ika:g} uA leaves no fold current that the tables can size")
    if not fits(2):
        raise SizeError(f"fold-current: {current:g} uA lies outside {_range_text(request.folds, ika, spans)}, "
                        f"the range that can be sized at {request.folds} folds with Ika {ika:g} uA")
    largest = 2
    while largest + 1 < request.folds and fits(largest + 1):
        largest += 1
    # more folds only raise the copier currents, so the top end of a table is what they exceed
    name = max(SHARES, key=lambda name: (request.folds + SHARES[name][0]) * current + ika - spans[name][1])
    offset, formula, corner = SHARES[name]
    raise SizeError(f"folds: {request.folds} folds of {current:g} uA put {formula} = "
                    f"{(request.folds + offset) * current + ika:g} uA on the copier at {corner}, above the "
                    f"{_shown(spans[name][1], math.floor)} uA that the tables can size; at most {largest} folds fit "
                    f"this fold-current, and at {request.folds} folds fold-current must lie within "
                    f"{_range_text(request.folds, ika, spans)}")


@dataclass(frozen=True)
class Copier:
    group: DeviceGroup
    vdsat_ss_mv: float
    gm_id_ss: float
    gate_line_ss_ff: float
    gm_id_breakpoint_tt: float
    sigma_ua: float


@dataclass(frozen=True)
class Cascode:
    group: DeviceGroup
    vdsat_ss_mv: float


def copier_sigma_ua(group: DeviceGroup, gm_id: float, current_ua: float) -> float:
    """Sigma of one copier output against the input at current_ua, both of the same group."""
    device = (group, gm_id)
    return current_ua * predict.pair_sigma_pct(device, device) / 100


def copiers(request: Request, tables: dict[str, chars.Table]) -> list[Copier]:
    ss, tt = tables["mos_ss"], tables["mos_tt"]
    found = []
    for l_um in _grid(COPIER_L_UM, L_STEP_UM):
        for finger in _grid(COPIER_FINGER_UM, FINGER_STEP_UM):
            group = copier_group(finger, l_um)
            w = group.total_w_um
            hot = ss.at_current(l_um, SATURATION_VDS_V, request.full_scale_ua / w)
            cold = tt.at_current(l_um, SATURATION_VDS_V, request.breakpoint_ua / w)
            found.append(Copier(group, hot.vdsat_mv, hot.gm_id_per_v,
                                predict.gate_line_ff(request.folds, group, hot), cold.gm_id_per_v,
                                copier_sigma_ua(group, cold.gm_id_per_v, request.breakpoint_ua)))
    return found


def cascodes(request: Request, tables: dict[str, chars.Table]) -> list[Cascode]:
    ss = tables["mos_ss"]
    found = []
    for l_um in _grid(CASCODE_L_UM, L_STEP_UM):
        for finger in _grid(CASCODE_FINGER_UM, FINGER_STEP_UM * 5):
            group = cascode_group(finger, l_um)
            point = ss.at_current(l_um, SATURATION_VDS_V, request.full_scale_ua / group.total_w_um)
            found.append(Cascode(group, point.vdsat_mv))
    return found


def choose(request: Request, copier_list: list[Copier], cascode_list: list[Cascode]) -> tuple[Copier, Cascode]:
    """The copier with the smallest gate line that meets the stack and the sigma budget, and the
    smallest cascode that lets a copier within GATE_LINE_TOLERANCE of that gate line fit."""
    matching = sorted((c for c in copier_list if c.sigma_ua <= COPIER_SIGMA_BUDGET_UA),
                      key=lambda c: (c.gate_line_ss_ff, c.group.area_um2))
    if not matching:
        raise SizeError(f"fold-current and folds: no copier of the search meets the sigma budget of "
                        f"{COPIER_SIGMA_BUDGET_UA} uA at the breakpoint current (N - 1) IF + Ika = "
                        f"{request.breakpoint_ua:g} uA of {request.folds} folds of {request.fold_current_ua:g} uA")
    room = request.stack_room_mv - HEADROOM_MARGIN_MV
    pairs = []
    for cascode in cascode_list:
        best = next((c for c in matching if c.vdsat_ss_mv + cascode.vdsat_ss_mv <= room), None)
        if best is not None:
            pairs.append((best, cascode))
    if not pairs:
        least = min(c.vdsat_ss_mv for c in matching) + min(c.vdsat_ss_mv for c in cascode_list)
        raise SizeError(f"vdd and folds: at {request.vdd:g} V the IX stack at ss has {request.stack_room_mv:.0f} mV, "
                        f"and no size of the search that meets the sigma budget fits in it at the full-scale "
                        f"current (N + 1) IF + Ika = {request.full_scale_ua:g} uA of {request.folds} folds (least "
                        f"stack {least + HEADROOM_MARGIN_MV:.0f} mV with the {HEADROOM_MARGIN_MV:.0f} mV margin)")
    smallest = min(pair[0].gate_line_ss_ff for pair in pairs)
    near = [pair for pair in pairs if pair[0].gate_line_ss_ff <= smallest * (1 + GATE_LINE_TOLERANCE)]
    return min(near, key=lambda pair: (pair[1].group.area_um2, pair[1].group.l_um, pair[0].gate_line_ss_ff))


def width_for_gm_id(table: chars.Table, l_um: float, current_ua: float, gm_id: float) -> float:
    """The width in um at which a device of length l_um runs at gm_id with current_ua, on a 50 nm step."""
    low, high = table.current_span(l_um, SATURATION_VDS_V)
    ends = [table.at_current(l_um, SATURATION_VDS_V, density).gm_id_per_v for density in (low, high)]
    if not min(ends) <= gm_id <= max(ends):
        raise SizeError(f"{table.device} at L {l_um:g} um: gm/ID {gm_id:g} lies outside the table's "
                        f"{min(ends):.3g} to {max(ends):.3g}")
    # gm/ID falls as the current density grows, so bisect on the log of the density
    low, high = math.log(low), math.log(high)
    for _ in range(60):
        middle = (low + high) / 2
        if table.at_current(l_um, SATURATION_VDS_V, math.exp(middle)).gm_id_per_v > gm_id:
            low = middle
        else:
            high = middle
    width = current_ua / math.exp((low + high) / 2)
    return max(round(round(width / WIDTH_STEP_UM) * WIDTH_STEP_UM, 3), WIDTH_STEP_UM * 3)


@dataclass(frozen=True)
class BoosterSizing:
    """The figures from which one booster's sense copies, resistor and drive are chosen."""
    sense_w_um: float
    sense_ua: float
    rest_sigma_pct: float
    dead_zone_mv: float
    resistor_l_um: float
    damping_ff: float
    release_ua: float
    gate_swing_mv: float
    drive_ua: float
    pull_units: int
    limit_units: int


def _booster_group(name: str, w_um: float, l_um: float, units: int = 1) -> DeviceGroup:
    model = {**BOOSTER_GROUPS, **RATIO_GROUPS, **OFFSET_GROUPS}[name]
    return DeviceGroup(model=model, w_um=w_um, l_um=l_um, fingers=1, units=units)


def booster_sizing(request: Request, record: FolderRecord, tables: dict[str, chars.Table], topology: str,
                   gate_cap_ff: float) -> BoosterSizing:
    """Sense copies of the copier's length, as narrow as their mismatch against the dead zone allows at 4 and 20 uA;
    the longest rppd that keeps the passive loop damped at ff; and the drive that moves the gate line's charge in
    BOOSTER_RISE_NS, capped by the bias current in the offset booster and set by the pull units in the ratio one."""
    copier = record.groups["copier"]
    ss, tt, nmos_ss, nmos_tt = tables["mos_ss"], tables["mos_tt"], tables["nmos_ss"], tables["nmos_tt"]
    share = BOOSTER_RATIO_UNITS / BOOSTER_SENSE_UNITS - 1 if topology == "ratio" else BOOSTER_OFFSET_SHARE
    full_density = request.full_scale_ua / copier.total_w_um
    # the rest points of the study, 4 and 20 uA of signal with Ika
    rest_densities = [(signal * request.fold_current_ua + request.keep_alive_ua) / copier.total_w_um
                      for signal in (1, request.folds + 1)]
    mirror_w, mirror_l = BOOSTER_FIXED["mirror"]
    compare_units = BOOSTER_RATIO_UNITS if topology == "ratio" else BOOSTER_SENSE_UNITS
    mirror = _booster_group("mirror", mirror_w, mirror_l, BOOSTER_SENSE_UNITS)
    compare = _booster_group("compare", mirror_w, mirror_l, compare_units)

    def rest_sigma(sense: DeviceGroup, density: float) -> float:
        current = density * sense.total_w_um
        copy_gm_id = tt.at_current(copier.l_um, SATURATION_VDS_V, density).gm_id_per_v
        mirror_gm_id = nmos_tt.at_current(mirror_l, SATURATION_VDS_V, current / mirror.total_w_um).gm_id_per_v
        compare_gm_id = nmos_tt.at_current(mirror_l, SATURATION_VDS_V,
                                           current * compare.units / mirror.units / compare.total_w_um).gm_id_per_v
        return math.hypot(predict.pair_sigma_pct((sense, copy_gm_id), (sense, copy_gm_id)),
                          predict.pair_sigma_pct((mirror, mirror_gm_id), (compare, compare_gm_id)))

    for width in _grid(BOOSTER_SENSE_W_UM, WIDTH_STEP_UM):
        sense = _booster_group("sense", width, copier.l_um, BOOSTER_SENSE_UNITS)
        full_ua = rest_densities[-1] * sense.total_w_um
        sigmas = [rest_sigma(sense, density) for density in rest_densities]
        if topology == "ratio":
            # the ratio holds its share at every current
            margins = [share / (BOOSTER_REST_SIGMAS * sigma / 100) for sigma in sigmas]
        else:
            # one bias current for every current, share times the copies' current at 20 uA
            margins = [share * full_ua / (BOOSTER_REST_SIGMAS * sigma / 100 * density * sense.total_w_um)
                       for sigma, density in zip(sigmas, rest_densities)]
        if min(margins) >= 1:
            current, sigma = full_ua, max(sigmas)
            break
    else:
        raise SizeError(f"booster: no sense copy up to {BOOSTER_SENSE_W_UM[1]:g} um keeps the {topology} booster's "
                        f"dead zone {BOOSTER_REST_SIGMAS:g} sigmas of its mismatch wide")
    dead_zone = predict.dead_zone_mv(ss, copier.l_um, SATURATION_VDS_V, full_density, 1 + share)

    # the longest rppd that keeps the passive loop damped at ff with res_bcs
    cold = kit.CORNERS["ff"]
    ff_point = tables["mos_ff"].at_current(copier.l_um, SATURATION_VDS_V, full_density)
    gate_ff = predict.gate_line_ff(request.folds, copier, ff_point)
    gm_ff = ff_point.gm_id_per_v * request.full_scale_ua
    fast_ff = BOOSTER_FAST_FIXED_FF + ff_point.cgg_per_w_ff_um * sense.total_w_um

    def damping(length: float) -> float:
        resistor = kit.rppd_kohm(length, RPPD_W_UM, cold.passives, cold.temp)
        return (fast_ff + gate_ff) / (2 * math.sqrt(gm_ff * resistor * fast_ff * gate_ff * 1e-3))

    length = 1.0
    if damping(length) < BOOSTER_DAMPING:
        raise SizeError(f"booster: even {length:g} um of rppd leaves the passive loop under a damping of "
                        f"{BOOSTER_DAMPING:g} at ff")
    while damping(length + RPPD_STEP_UM) >= BOOSTER_DAMPING:
        length += RPPD_STEP_UM
    hot = kit.CORNERS["ss"]
    release = predict.release_error_ua(dead_zone, kit.rppd_kohm(length, RPPD_W_UM, "bcs", hot.temp))

    # the drive that moves the gate line's charge in BOOSTER_RISE_NS beside the mean error current
    full = ss.at_current(copier.l_um, SATURATION_VDS_V, full_density)
    rest = ss.at_current(copier.l_um, SATURATION_VDS_V, request.keep_alive_ua / copier.total_w_um)
    swing_mv = 1000 * (full.vgs_v - rest.vgs_v)
    step_ua = (request.folds + 1) * request.fold_current_ua
    drive = gate_cap_ff * swing_mv / BOOSTER_RISE_NS / 1000 - (step_ua + release) / 2
    # a copier that the passive loop alone moves in time still gets one unit of drive
    if topology == "offset":
        # the bias current caps the drive, one unit of the limit carrying one bias current
        pull_units, limit_units = BOOSTER_PULL_UNITS, max(1, math.ceil(drive / (share * current)))
        drive = limit_units * share * current
    else:
        clamp_w, clamp_l = BOOSTER_FIXED["clamp"]
        clamp_v = nmos_ss.at_current(clamp_l, SATURATION_VDS_V, step_ua / clamp_w).vgs_v
        dipped = ss.at_vgs(copier.l_um, SATURATION_VDS_V, rest.vgs_v + clamp_v).id_per_w_ua_um * sense.total_w_um
        unit_share = BOOSTER_FIXED["pull"][0] / BOOSTER_FIXED["excess"][0]
        pull_units, limit_units = max(1, math.ceil(drive / (dipped * unit_share))), 0
        drive = pull_units * dipped * unit_share
    return BoosterSizing(sense.w_um, current, sigma, dead_zone, length, damping(length), release, swing_mv, drive,
                         pull_units, limit_units)


def booster_record(request: Request, record: FolderRecord, tables: dict[str, chars.Table], topology: str,
                   gate_cap_ff: float) -> dict:
    """One booster's groups, resistor and bias current."""
    sizing = booster_sizing(request, record, tables, topology, gate_cap_ff)
    copier = record.groups["copier"]
    input_w = width_for_gm_id(tables["nmos_ss"], BOOSTER_INPUT_L_UM, request.full_scale_ua, BOOSTER_INPUT_GM_ID)
    groups = {"input": _booster_group("input", input_w, BOOSTER_INPUT_L_UM),
              "sense": _booster_group("sense", sizing.sense_w_um, copier.l_um, BOOSTER_SENSE_UNITS)}
    compare = BOOSTER_RATIO_UNITS if topology == "ratio" else BOOSTER_SENSE_UNITS
    units = {"mirror": BOOSTER_SENSE_UNITS, "pull": sizing.pull_units, "pull_up": sizing.pull_units,
             "limit": sizing.limit_units, "compare": compare}
    names = [*BOOSTER_GROUPS, *(RATIO_GROUPS if topology == "ratio" else OFFSET_GROUPS)]
    for name in names:
        if name not in groups:
            groups[name] = _booster_group(name, *BOOSTER_FIXED[name], units.get(name, 1))
    bias = BOOSTER_OFFSET_SHARE * sizing.sense_ua if topology == "offset" else 0.0
    return {"topology": topology, "resistor": {"model": "rppd", "w_um": RPPD_W_UM, "l_um": sizing.resistor_l_um},
            "bias_ua": _round(bias), "groups": {name: group.model_dump() for name, group in groups.items()}}


def _group(model: str, w_um: float, l_um: float) -> DeviceGroup:
    return DeviceGroup(model=model, w_um=w_um, l_um=l_um, fingers=1, units=1)


def _trip(tables: dict[str, chars.Table], section: str, groups: dict[str, DeviceGroup], prefix: str,
          vdd: float) -> predict.TripPoint:
    return predict.inverter_trip(tables[f"nmos_{section}"], tables[f"mos_{section}"], groups[f"{prefix}_n"],
                                 groups[f"{prefix}_p"], vdd)


def comparator_inverters(tables: dict[str, chars.Table], vdd_ss: float, current_ua: float) -> dict[str, DeviceGroup]:
    """The feedback inverter of COMPARATOR_SHAPE widened at fixed L to carry current_ua at its trip point at ss."""
    shape = {name: _group(COMPARATOR_GROUPS[name], *size) for name, size in COMPARATOR_SHAPE.items()}
    unit = _trip(tables, "ss", shape, "inverter", vdd_ss).current_ua
    scale = current_ua / unit
    groups = {}
    for name, group in shape.items():
        width = round(round(group.w_um * scale / FINE_STEP_UM) * FINE_STEP_UM, 3)
        if width < group.w_um:
            raise SizeError(f"comparator current: {current_ua:g} uA is below the {unit:.3g} uA of the "
                            f"narrowest inverter at ss")
        groups[name] = _group(group.model, width, group.l_um)
    return groups


def comparator_rc_um(tables: dict[str, chars.Table], request: Request, groups: dict[str, DeviceGroup],
                     sigma_budget_ua: float) -> float:
    """The shortest rppd on RPPD_STEP_UM that holds gm RC at ss and the threshold sigma at tt and the
    mismatch rows' supply."""
    ss, tt = kit.CORNERS["ss"], kit.CORNERS["tt"]
    hot = _trip(tables, "ss", groups, "inverter", request.ss_supply_v)
    low_supply = _trip(tables, "tt", groups, "inverter", request.ss_supply_v)
    trip_sigma = predict.trip_sigma_mv(low_supply, groups["inverter_n"], groups["inverter_p"])
    per_um_ss = (kit.rppd_kohm(1.0, RPPD_W_UM, ss.passives, ss.temp)
                 - kit.rppd_kohm(0.0, RPPD_W_UM, ss.passives, ss.temp))
    length = math.ceil(COMPARATOR_GM_RC * 1000 / hot.gm_us / per_um_ss / RPPD_STEP_UM) * RPPD_STEP_UM
    for _ in range(100000):
        rc_tt = kit.rppd_kohm(length, RPPD_W_UM, tt.passives, tt.temp)
        zt = predict.transimpedance_kohm(rc_tt, low_supply.gm_us, low_supply.gds_us)
        if zt > 0 and predict.threshold_sigma_ua(trip_sigma, zt) <= sigma_budget_ua:
            return length
        length += RPPD_STEP_UM
    raise SizeError(f"comparator: no rppd up to {length:g} um holds the threshold sigma within "
                    f"{sigma_budget_ua:g} uA")


def comparator_record(request: Request, tables: dict[str, chars.Table], current_ua: float = COMPARATOR_CURRENT_UA,
                      sigma_budget_ua: float = COMPARATOR_SIGMA_BUDGET_UA, rc_l_um: float | None = None,
                      sense_scale: float = 1.0) -> dict:
    """The comparator's groups, RC and CC. The study passes other currents, RC lengths and sense inverter
    widths for its trade."""
    groups = comparator_inverters(tables, request.ss_supply_v, current_ua)
    for name, (w_um, l_um) in COMPARATOR_FIXED.items():
        if name.startswith("sense"):
            w_um = round(w_um * sense_scale, 3)
        groups[name] = _group(COMPARATOR_GROUPS[name], w_um, l_um)
    if rc_l_um is None:
        rc_l_um = comparator_rc_um(tables, request, groups, sigma_budget_ua)
    return {"topology": "sense clamp", "groups": {name: group.model_dump() for name, group in groups.items()},
            "rc": {"model": "rppd", "w_um": RPPD_W_UM, "l_um": rc_l_um},
            "cc": {"model": "cap_cmim", "w_um": CMIM_SIDE_UM, "l_um": CMIM_SIDE_UM}}


def _round(value: float) -> float:
    return float(f"{value:.{DIGITS}g}")


def predictions(request: Request, record: FolderRecord, tables: dict[str, chars.Table]) -> dict[str, float]:
    ss, tt = tables["mos_ss"], tables["mos_tt"]
    copier, cascode = record.groups["copier"], record.groups["copier_cascode"]
    full, breakpoint = request.full_scale_ua, request.breakpoint_ua
    hot = ss.at_current(copier.l_um, SATURATION_VDS_V, full / copier.total_w_um)
    hot_cascode = ss.at_current(cascode.l_um, SATURATION_VDS_V, full / cascode.total_w_um)
    warm = tt.at_current(copier.l_um, SATURATION_VDS_V, full / copier.total_w_um)
    cold = tt.at_current(copier.l_um, SATURATION_VDS_V, breakpoint / copier.total_w_um)
    sigma = copier_sigma_ua(copier, cold.gm_id_per_v, breakpoint)
    # the cascode bias puts the copier device's drain at its vdsat plus half the stack's spare at ss
    spare_mv = request.stack_room_mv - hot.vdsat_mv - hot_cascode.vdsat_mv
    copier_vsd_mv = hot.vdsat_mv + spare_mv / 2
    gate_ss = predict.gate_line_ff(request.folds, copier, hot)
    line = predict.GateLine(gate_ss, hot.gm_id_per_v, full, predict.PMOS_SLOPE_FACTOR, kit.CORNERS["ss"].temp)
    figures = {
        "copier_vdsat_ss_mv": hot.vdsat_mv,
        "cascode_vdsat_ss_mv": hot_cascode.vdsat_mv,
        "ix_stack_ss_mv": hot.vdsat_mv + hot_cascode.vdsat_mv + HEADROOM_MARGIN_MV,
        "stack_room_ss_mv": request.stack_room_mv,
        "copier_vsd_ss_mv": copier_vsd_mv,
        "copier_gm_id_ss": hot.gm_id_per_v,
        "copier_gm_id_breakpoint_tt": cold.gm_id_per_v,
        "copy3_sigma_ua": sigma,
        "copy3_sigma_pct": 100 * sigma / breakpoint,
        "copier_gate_cap_ss_ff": gate_ss,
        "copier_gate_cap_tt_ff": predict.gate_line_ff(request.folds, copier, warm),
        "passive_rise_settling_ss_ns": predict.rise_settling_ns(line, request.keep_alive_ua, full,
                                                                SETTLING_BAND_UA),
    }
    # systematic errors at tt, with the comparator copies at vdd / 2 and ix 80 mV above, as on the cell bench
    for signal in (1, 2, 3, 5):
        current = signal * request.fold_current_ua
        tag = f"{current:g}u"
        for name, out_v in (("ix", request.vdd / 2 + 0.08), ("cp", request.vdd / 2)):
            branch = predict.copier_branch(record, tt, current + request.keep_alive_ua, request.vdd, out_v,
                                           copier_vsd_mv / 1000)
            figures[f"{name}_err_{tag}_tt_ua"] = predict.copy_error_ua(branch)
    if record.comparator is not None:
        figures.update(comparator_predictions(request, record, tables))
    for topology in record.boosters:
        figures.update(booster_predictions(request, record, tables, topology, gate_ss))
    return {name: _round(value) for name, value in figures.items()}


def booster_predictions(request: Request, record: FolderRecord, tables: dict[str, chars.Table], topology: str,
                        gate_cap_ff: float) -> dict[str, float]:
    """The booster's dead zone and release error at ss with res_bcs, and IX's rise at ss as the boosted part plus
    the passive tail from the release error, with res_wcs."""
    sizing = booster_sizing(request, record, tables, topology, gate_cap_ff)
    copier = record.groups["copier"]
    hot = kit.CORNERS["ss"]
    point = tables["mos_ss"].at_current(copier.l_um, SATURATION_VDS_V, request.full_scale_ua / copier.total_w_um)
    fast = BOOSTER_FAST_FIXED_FF + point.cgg_per_w_ff_um * sizing.sense_w_um * BOOSTER_SENSE_UNITS
    resistor = kit.rppd_kohm(sizing.resistor_l_um, RPPD_W_UM, hot.passives, hot.temp)
    release = predict.release_error_ua(sizing.dead_zone_mv, resistor)
    step = (request.folds + 1) * request.fold_current_ua
    rise = predict.rise_settling_boosted_ns(gate_cap_ff, fast, point.gm_id_per_v * request.full_scale_ua, resistor,
                                            sizing.gate_swing_mv, sizing.drive_ua, step, release, SETTLING_BAND_UA)
    return {
        f"booster_{topology}_dead_zone_ss_mv": sizing.dead_zone_mv,
        f"booster_{topology}_release_ss_bcs_ua": sizing.release_ua,
        f"booster_{topology}_release_ss_ua": release,
        f"booster_{topology}_sense_ua": sizing.sense_ua,
        f"booster_{topology}_rest_sigma_pct": sizing.rest_sigma_pct,
        f"booster_{topology}_drive_ua": sizing.drive_ua,
        f"booster_{topology}_fast_cap_ss_ff": fast,
        f"booster_{topology}_rise_ss_ns": rise,
    }


def out1_cap_ff(tables: dict[str, chars.Table], section: str, groups: dict[str, DeviceGroup],
                point: predict.TripPoint, vdd: float, rc, cc) -> float:
    """The first inverter's output node at its trip point: half the rppd body, CC at cap_typ and the second
    inverter's gate. The first inverter's own drain capacitance is left out, since the tables do not hold it."""
    n, p = groups["inverter_n"], groups["inverter_p"]
    trip, rest = point.trip_v, vdd - point.trip_v
    gate = (tables[f"nmos_{section}"].at_vgs(n.l_um, trip, trip).cgg_per_w_ff_um * n.total_w_um
            + tables[f"mos_{section}"].at_vgs(p.l_um, rest, rest).cgg_per_w_ff_um * p.total_w_um)
    return kit.rppd_body_ff(rc.l_um, rc.w_um) / 2 + kit.cmim_ff(cc.l_um, cc.w_um) + gate


def comparator_predictions(request: Request, record: FolderRecord, tables: dict[str, chars.Table]) -> dict[str, float]:
    part = record.comparator
    groups, rc = part.groups, part.rc
    ss, tt = kit.CORNERS["ss"], kit.CORNERS["tt"]
    hot = _trip(tables, "ss", groups, "inverter", request.ss_supply_v)
    typical = _trip(tables, "tt", groups, "inverter", request.vdd)
    low_supply = _trip(tables, "tt", groups, "inverter", request.ss_supply_v)
    rc_ss = kit.rppd_kohm(rc.l_um, rc.w_um, ss.passives, ss.temp)
    rc_tt = kit.rppd_kohm(rc.l_um, rc.w_um, tt.passives, tt.temp)
    zt_low_supply = predict.transimpedance_kohm(rc_tt, low_supply.gm_us, low_supply.gds_us)
    trip_sigma = predict.trip_sigma_mv(low_supply, groups["inverter_n"], groups["inverter_p"])
    # the estimate slews out1 from vdd down to the trip point
    cap = out1_cap_ff(tables, "ss", groups, hot, request.ss_supply_v, rc, part.cc)
    return {
        "comparator_trip_ss_mv": 1000 * hot.trip_v,
        "comparator_current_ss_ua": hot.current_ua,
        "comparator_zt_ss_kohm": predict.transimpedance_kohm(rc_ss, hot.gm_us, hot.gds_us),
        "comparator_zt_tt_kohm": predict.transimpedance_kohm(rc_tt, typical.gm_us, typical.gds_us),
        "comparator_zt_mismatch_kohm": zt_low_supply,
        "comparator_trip_sigma_mv": trip_sigma,
        "comparator_threshold_sigma_ua": predict.threshold_sigma_ua(trip_sigma, zt_low_supply),
        "comparator_out1_cap_ss_ff": cap,
        "comparator_delay_ss_ns": predict.decision_delay_ns(hot.current_ua, cap, request.ss_supply_v - hot.trip_v),
    }


def folder(request: Request, table_folder: Path, command: str) -> FolderRecord:
    """The sizing record of the folder's copier, from the tables in table_folder."""
    request.check()
    tables = load_tables(table_folder)
    check_fold_current(request, current_spans(tables))
    copier, cascode = choose(request, copiers(request, tables), cascodes(request, tables))
    data = {
        "kit": kit.NAME,
        "block": "folder",
        "folds": request.folds,
        "fold_current_ua": request.fold_current_ua,
        "vdd": request.vdd,
        "keep_alive_ua": request.keep_alive_ua,
        "groups": {"copier": copier.group.model_dump(), "copier_cascode": cascode.group.model_dump()},
        "comparator": comparator_record(request, tables),
        "targets": {
            "copier_current_ua": request.full_scale_ua,
            "breakpoint_current_ua": request.breakpoint_ua,
            "copier_sigma_budget_ua": COPIER_SIGMA_BUDGET_UA,
            "headroom_margin_mv": HEADROOM_MARGIN_MV,
        },
        "predicted": {},
        "made": Made(command=command, method="equation sizing from the gm/ID tables, fukara size folder",
                     seed=None, trials=0,
                     tables={table.path.name: chars.digest(table.path) for table in tables.values()}).model_dump(),
    }
    record = parse(data)
    gate_cap = predict.gate_line_ff(request.folds, record.groups["copier"], tables["mos_ss"].at_current(
        record.groups["copier"].l_um, SATURATION_VDS_V, request.full_scale_ua / record.groups["copier"].total_w_um))
    # an arrangement that cannot be sized at this request is left out with a note, and a copier whose chosen
    # booster is left out stays passive
    data["boosters"] = {}
    for topology in ("ratio", "offset"):
        try:
            data["boosters"][topology] = booster_record(request, record, tables, topology, gate_cap)
        except SizeError as error:
            data["made"]["notes"].append(f"the {topology} booster is left out: {error}")
    data["booster"] = BOOSTER_CHOICE if BOOSTER_CHOICE in data["boosters"] else None
    record = parse(data)
    data["predicted"] = predictions(request, record, tables)
    return parse(data)


def render(record: FolderRecord) -> str:
    return json.dumps(record.model_dump(), indent=2) + "\n"
