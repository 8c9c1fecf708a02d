import math
from dataclasses import dataclass

from fukara import kit
from fukara.chars import Point
from fukara.record import DeviceGroup, FolderRecord

HEADROOM_MARGIN_V = 0.05


class PredictError(ValueError):
    pass


BOLTZMANN_V_PER_K = 8.617333262e-5
# weak-inversion slope factor of sg13_lv_pmos, from gm/ID at 10 nA in ngspice (1.23 at tt, 1.26 at ss)
PMOS_SLOPE_FACTOR = 1.25
INTEGRATION_STEPS = 400
BISECTION_STEPS = 100


def thermal_voltage_v(temp_c: float) -> float:
    if temp_c <= -273.15:
        raise PredictError(f"temp_c: {temp_c} C is below absolute zero")
    return BOLTZMANN_V_PER_K * (temp_c + 273.15)


def _positive(name: str, value: float) -> None:
    if not value > 0:
        raise PredictError(f"{name}: must be positive, not {value:g}")


@dataclass(frozen=True)
class GateLine:
    """The shared gate line of a diode-connected mirror input and the gm/ID of its input device."""
    cap_ff: float
    gm_id: float
    at_ua: float
    slope_factor: float
    temp_c: float

    def __post_init__(self):
        for name in ("cap_ff", "gm_id", "at_ua"):
            _positive(name, getattr(self, name))
        if self.slope_factor < 1:
            raise PredictError(f"slope_factor: must be at least 1, not {self.slope_factor:g}")
        limit = 1 / self.n_ut
        if self.gm_id > limit:
            raise PredictError(
                f"gm_id: {self.gm_id:g} lies above the weak-inversion limit 1 / (n UT) = {limit:.4g}")

    @property
    def n_ut(self) -> float:
        return self.slope_factor * thermal_voltage_v(self.temp_c)

    def gm_id_at(self, current_ua: float) -> float:
        """gm/ID from the EKV interpolation 2 / (n UT (1 + sqrt(1 + 4 IC))), fitted at `at_ua`."""
        _positive("current_ua", current_ua)
        share = self.gm_id * self.n_ut
        inversion = ((2 / share - 1) ** 2 - 1) / 4 * current_ua / self.at_ua
        return 2 / (self.n_ut * (1 + math.sqrt(1 + 4 * inversion)))


def _simpson(function, start: float, end: float) -> float:
    step = (end - start) / INTEGRATION_STEPS
    total = function(start) + function(end)
    for i in range(1, INTEGRATION_STEPS):
        total += (4 if i % 2 else 2) * function(start + i * step)
    return total * step / 3


def _gate_line_ns(line: GateLine, start_ua: float, final_ua: float, band_ua: float) -> float:
    cap = line.cap_ff * 1e-15
    sense = 1 if final_ua > start_ua else -1

    # over log I while far from the end, over log |I_final - I| near it, so neither end is singular
    def far(x):
        current = math.exp(x)
        return cap / (line.gm_id_at(current) * abs(final_ua - current) * 1e-6)

    def near(y):
        current = final_ua - sense * math.exp(y)
        return cap / (line.gm_id_at(current) * current * 1e-6)

    middle = (start_ua + final_ua) / 2
    total = _simpson(near, math.log(band_ua), math.log(abs(final_ua - middle)))
    total += _simpson(far, *sorted((math.log(start_ua), math.log(middle))))
    return 1e9 * total


def rise_settling_ns(line: GateLine, start_ua: float, final_ua: float, band_ua: float) -> float:
    """Time for a diode-connected mirror to rise from start_ua to within band_ua of final_ua.

    The integral of C dI / (gm(I) (I_final - I)) covers the slewing while the device carries little
    of the input and the small-signal settling with C / gm at the end. A copier that starts from
    cut-off starts from its off current, and the time grows with the log of final over start."""
    _positive("start_ua", start_ua)
    _positive("band_ua", band_ua)
    if final_ua - band_ua <= start_ua:
        raise PredictError(f"final_ua: {final_ua:g} must lie more than band_ua above start_ua {start_ua:g}")
    return _gate_line_ns(line, start_ua, final_ua, band_ua)


def fall_settling_ns(line: GateLine, start_ua: float, final_ua: float, band_ua: float) -> float:
    """Time for a diode-connected mirror to fall from start_ua to within band_ua of final_ua.

    Only the input device's own current recharges the gate line, so the time is the integral of
    C dI / (gm(I) (I - I_final)), and with no keep-alive the tail is n UT C / t."""
    _positive("band_ua", band_ua)
    if final_ua < 0:
        raise PredictError(f"final_ua: must not be negative, not {final_ua:g}")
    if start_ua <= final_ua + band_ua:
        raise PredictError(f"start_ua: {start_ua:g} must lie more than band_ua above final_ua {final_ua:g}")
    return _gate_line_ns(line, start_ua, final_ua, band_ua)


def falling_tail_ua(line: GateLine, time_ns: float) -> float:
    """Mirror current long after a fall to zero input, n UT C / t, in weak inversion."""
    _positive("time_ns", time_ns)
    return 1e6 * line.n_ut * line.cap_ff * 1e-15 / (time_ns * 1e-9)


def device_sigma_pct(group: DeviceGroup, gm_id: float) -> float:
    """Sigma of one device's current in percent, from the kit's mismatch model."""
    _positive("gm_id", gm_id)
    constants = kit.mismatch(group.model)
    # every finger is an instance of its own once extracted, with its own W and L draw
    instances = group.units * group.fingers
    area = group.area_um2
    threshold = gm_id * constants.a_vt_mv_um * 1e-3 / math.sqrt(area)
    factor = constants.a_beta_pct_um / 100 / math.sqrt(area)
    width = constants.sigma_w_nm * 1e-3 / (group.w_um / group.fingers) / math.sqrt(instances)
    length = constants.sigma_l_nm * 1e-3 / group.l_um / math.sqrt(instances)
    return 100 * math.sqrt(threshold ** 2 + factor ** 2 + width ** 2 + length ** 2)


def pair_sigma_pct(first: tuple[DeviceGroup, float], second: tuple[DeviceGroup, float]) -> float:
    """Sigma of the current difference of two devices as a share of their current, in percent."""
    return math.hypot(device_sigma_pct(*first), device_sigma_pct(*second))


def worst_pair_sigma_pct(reference: tuple[DeviceGroup, float],
                         copies: list[tuple[DeviceGroup, float]]) -> float:
    """The largest pair sigma of the reference device against any of its copies."""
    if not copies:
        raise PredictError("copies: at least one copy is needed")
    return max(pair_sigma_pct(reference, copy) for copy in copies)



@dataclass(frozen=True)
class CopierBranch:
    """One copier output at one current with its cascode's drain held at out_v, from the tables."""
    current_ua: float
    input_v: float
    out_v: float
    copier_vsd_v: float
    cascode_vsd_v: float
    copier: Point
    cascode: Point


def copier_branch(record: FolderRecord, table, current_ua: float, vdd: float, out_v: float,
                  copier_vsd_v: float) -> CopierBranch:
    """The copier device and cascode of one output at current_ua, with the copier device's drain
    copier_vsd_v under vdd, where the cascode's gate bias holds it, and the cascode's drain at out_v.
    iin sits one copier VSG under vdd."""
    _positive("current_ua", current_ua)
    copier, cascode = record.groups["copier"], record.groups["copier_cascode"]
    copier_point = table.at_current(copier.l_um, copier_vsd_v, current_ua / copier.total_w_um)
    cascode_vsd = vdd - copier_vsd_v - out_v
    cascode_point = table.at_current(cascode.l_um, cascode_vsd, current_ua / cascode.total_w_um)
    return CopierBranch(current_ua, vdd - copier_point.vgs_v, out_v, copier_vsd_v, cascode_vsd, copier_point,
                        cascode_point)


def copy_error_ua(branch: CopierBranch) -> float:
    """Output minus input current of the copier output `branch`, from the drain voltage difference.

    The output cascode sees iin's voltage minus out_v more VSD than the input cascode, so at equal
    current its VSG is smaller by gds / gm of the cascode times that difference, the copier device's
    drain sits lower by as much, and the copier device passes gds of the copier times that voltage
    more current. gds and gm are the output devices' own."""
    cascode_share = branch.cascode.gds_id_per_v / branch.cascode.gm_id_per_v
    return branch.current_ua * branch.copier.gds_id_per_v * cascode_share * (branch.input_v - branch.out_v)


def gate_line_ff(folds: int, copier: DeviceGroup, point: Point) -> float:
    """Cgg of the N + 1 copier devices at the operating point `point` of one of them."""
    return (folds + 1) * copier.total_w_um * point.cgg_per_w_ff_um


@dataclass(frozen=True)
class LoopNode:
    """One fast node inside the regulation loop, whose pole is its conductance over its capacitance."""
    name: str
    current_ua: float
    gm_id: float
    cap_ff: float

    def __post_init__(self):
        for field in ("current_ua", "gm_id", "cap_ff"):
            value = getattr(self, field)
            if not value > 0:
                raise PredictError(f"{self.name}: {field} must be positive, not {value:g}")

    @property
    def pole_mrad_s(self) -> float:
        return self.gm_id * self.current_ua / self.cap_ff * 1e3


@dataclass(frozen=True)
class RegulatedLoop:
    """The loop of a regulated copier input broken at the gate line, to first order.

    The error current at the fast input node is mirrored with gain k onto the gate line, which
    integrates it, so L(jw) = k gm / (jw CG) times one pole for every node in `nodes`."""
    current_ua: float
    gm_id: float
    gate_cap_ff: float
    gain_k: float
    nodes: tuple[LoopNode, ...]

    def __post_init__(self):
        for name in ("current_ua", "gm_id", "gate_cap_ff", "gain_k"):
            _positive(name, getattr(self, name))

    @property
    def integrator_mrad_s(self) -> float:
        """k gm / CG, the crossover if the loop had no other pole."""
        return self.gain_k * self.gm_id * self.current_ua / self.gate_cap_ff * 1e3

    def _log_gain(self, omega_mrad_s: float) -> float:
        poles = sum(math.log1p((omega_mrad_s / node.pole_mrad_s) ** 2) for node in self.nodes)
        return math.log(self.integrator_mrad_s / omega_mrad_s) - poles / 2

    def crossover_mrad_s(self) -> float:
        """The frequency where |L| falls through 1, found by bisection on log w."""
        integrator = self.integrator_mrad_s
        if not self.nodes:
            return integrator
        low, high = math.log(integrator * 1e-6), math.log(integrator * 1e6)
        if not self._log_gain(math.exp(low)) > 0:
            raise PredictError(
                f"nodes: |L| does not cross 1 between {math.exp(low):.3g} and {math.exp(high):.3g} Mrad/s")
        for _ in range(BISECTION_STEPS):
            middle = (low + high) / 2
            if self._log_gain(math.exp(middle)) > 0:
                low = middle
            else:
                high = middle
        return math.exp((low + high) / 2)

    def phase_margin_deg(self) -> float:
        """90 degrees less the phase every node pole takes at the crossover."""
        crossover = self.crossover_mrad_s()
        return 90 - sum(math.degrees(math.atan(crossover / node.pole_mrad_s)) for node in self.nodes)

    def crossover_mhz(self) -> float:
        """The crossover in MHz, as an ac bench reports it."""
        return self.crossover_mrad_s() / (2 * math.pi)


@dataclass(frozen=True)
class TripPoint:
    """An inverter at its trip point, where its input and output voltages are equal."""
    trip_v: float
    current_ua: float
    gm_us: float
    gds_us: float
    n_gm_id: float
    p_gm_id: float


def inverter_trip(n_table, p_table, n_group: DeviceGroup, p_group: DeviceGroup, vdd: float) -> TripPoint:
    """The trip point of an inverter from the tables of its NMOS and PMOS, with each device's bulk at its
    source. Both devices then see a VDS equal to their VGS."""
    _positive("vdd", vdd)
    low = max(n_table.vds[0], vdd - p_table.vds[-1], n_table.vgs[0], vdd - p_table.vgs[-1])
    high = min(n_table.vds[-1], vdd - p_table.vds[0], n_table.vgs[-1], vdd - p_table.vgs[0])
    if not low < high:
        raise PredictError(f"vdd: {vdd:g} V leaves no trip point inside the tables' voltage ranges")

    def points(v):
        return (n_table.at_vgs(n_group.l_um, v, v), p_table.at_vgs(p_group.l_um, vdd - v, vdd - v))

    def excess(v):
        n, p = points(v)
        return n.id_per_w_ua_um * n_group.total_w_um - p.id_per_w_ua_um * p_group.total_w_um

    if excess(low) >= 0 or excess(high) <= 0:
        raise PredictError(f"the inverter of {n_group.total_w_um:g}/{n_group.l_um:g} um and "
                           f"{p_group.total_w_um:g}/{p_group.l_um:g} um trips outside {low:g} to {high:g} V, "
                           f"the tables' range at vdd {vdd:g} V")
    for _ in range(BISECTION_STEPS):
        middle = (low + high) / 2
        if excess(middle) < 0:
            low = middle
        else:
            high = middle
    trip = (low + high) / 2
    n, p = points(trip)
    current = n.id_per_w_ua_um * n_group.total_w_um
    return TripPoint(trip, current, current * (n.gm_id_per_v + p.gm_id_per_v),
                     current * (n.gds_id_per_v + p.gds_id_per_v), n.gm_id_per_v, p.gm_id_per_v)


def transimpedance_kohm(rc_kohm: float, gm_us: float, gds_us: float) -> float:
    """Zt = (RC - 1/gm) gm ro / (1 + gm ro) of an inverter with RC from its output to its input, in kOhm.
    Zt is negative where gm RC is below 1."""
    _positive("rc_kohm", rc_kohm)
    _positive("gm_us", gm_us)
    _positive("gds_us", gds_us)
    gain = gm_us / gds_us
    return (rc_kohm - 1000 / gm_us) * gain / (1 + gain)


def trip_sigma_mv(point: TripPoint, n_group: DeviceGroup, p_group: DeviceGroup) -> float:
    """Sigma of one inverter's trip point: the current mismatch of its two devices over their joint gm."""
    share = math.hypot(device_sigma_pct(n_group, point.n_gm_id), device_sigma_pct(p_group, point.p_gm_id)) / 100
    return 1000 * point.current_ua * share / point.gm_us


def threshold_sigma_ua(trip_sigma: float, zt_kohm: float) -> float:
    """Sigma of the comparator's threshold: the difference of two inverters' trip points over Zt."""
    _positive("trip_sigma", trip_sigma)
    if not zt_kohm > 0:
        raise PredictError(f"zt_kohm: {zt_kohm:g} kOhm, the comparator has no threshold unless Zt is positive "
                           f"(gm RC above 1)")
    return math.sqrt(2) * trip_sigma / zt_kohm


def decision_delay_ns(current_ua: float, cap_ff: float, swing_v: float) -> float:
    """Time for the first inverter's output node to slew `swing_v` at the inverter's trip current."""
    _positive("current_ua", current_ua)
    _positive("cap_ff", cap_ff)
    _positive("swing_v", swing_v)
    return cap_ff * swing_v / current_ua


def dead_zone_mv(table, l_um: float, vds_v: float, density_ua_um: float, ratio: float) -> float:
    """The rise in VGS, in mV, that raises a device's ID/W from density_ua_um to `ratio` times as much."""
    if not ratio > 1:
        raise PredictError(f"ratio: {ratio:g} must lie above 1, or the dead zone would be empty")
    _positive("density_ua_um", density_ua_um)
    least, most = table.current_span(l_um, vds_v)
    if not least <= density_ua_um <= ratio * density_ua_um <= most:
        raise PredictError(f"density_ua_um: {density_ua_um:.4g} and {ratio:g} times it must lie inside the span "
                           f"{least:.4g} to {most:.4g} uA/um of {table.path.name} at L {l_um:g} um and VDS {vds_v:g} V")
    low = table.at_current(l_um, vds_v, density_ua_um)
    high = table.at_current(l_um, vds_v, ratio * density_ua_um)
    return 1000 * (high.vgs_v - low.vgs_v)


def release_error_ua(dead_zone_mv: float, resistor_kohm: float) -> float:
    """The error current at which the booster lets go, its dead zone over the resistor, in uA."""
    _positive("resistor_kohm", resistor_kohm)
    if not dead_zone_mv >= 0:
        raise PredictError(f"dead_zone_mv: must not be negative, not {dead_zone_mv:g}")
    return dead_zone_mv / resistor_kohm


def passive_decay_per_ns(gate_cap_ff: float, fast_cap_ff: float, gm_us: float, resistor_kohm: float) -> float:
    """The decay rate of the loop R Cf CG s^2 + (Cf + CG) s + gm: its slower real root, or the real part of
    its complex roots."""
    for name, value in (("gate_cap_ff", gate_cap_ff), ("fast_cap_ff", fast_cap_ff), ("gm_us", gm_us),
                        ("resistor_kohm", resistor_kohm)):
        _positive(name, value)
    square = resistor_kohm * 1e3 * fast_cap_ff * 1e-15 * gate_cap_ff * 1e-15
    linear = (fast_cap_ff + gate_cap_ff) * 1e-15
    constant = gm_us * 1e-6
    discriminant = linear ** 2 - 4 * square * constant
    if discriminant < 0:
        return linear / (2 * square) * 1e-9
    # the smaller root as c / (root of the larger), which does not cancel when R is small
    return 2 * constant / (linear + math.sqrt(discriminant)) * 1e-9


def passive_tail_ns(gate_cap_ff: float, fast_cap_ff: float, gm_us: float, resistor_kohm: float, start_ua: float,
                    band_ua: float) -> float:
    """Time for the passive loop of gate line and fast node to bring an error of start_ua inside band_ua."""
    _positive("start_ua", start_ua)
    _positive("band_ua", band_ua)
    rate = passive_decay_per_ns(gate_cap_ff, fast_cap_ff, gm_us, resistor_kohm)
    if start_ua <= band_ua:
        return 0.0
    return math.log(start_ua / band_ua) / rate


def boosted_rise_ns(gate_cap_ff: float, swing_mv: float, drive_ua: float, step_ua: float,
                    release_ua: float) -> float:
    """Time for the booster's drive and the mean error current, (step + release) / 2, to swing the gate line
    by swing_mv."""
    for name, value in (("gate_cap_ff", gate_cap_ff), ("swing_mv", swing_mv), ("drive_ua", drive_ua),
                        ("step_ua", step_ua)):
        _positive(name, value)
    if not 0 <= release_ua < step_ua:
        raise PredictError(f"release_ua: {release_ua:g} must not be negative and must lie below step_ua {step_ua:g}")
    return 1e-3 * gate_cap_ff * swing_mv / (drive_ua + (step_ua + release_ua) / 2)


def rise_settling_boosted_ns(gate_cap_ff: float, fast_cap_ff: float, gm_us: float, resistor_kohm: float,
                             swing_mv: float, drive_ua: float, step_ua: float, release_ua: float,
                             band_ua: float) -> float:
    """The boosted swing of the gate line followed by the passive tail from release_ua into band_ua."""
    _positive("release_ua", release_ua)
    boosted = boosted_rise_ns(gate_cap_ff, swing_mv, drive_ua, step_ua, release_ua)
    return boosted + passive_tail_ns(gate_cap_ff, fast_cap_ff, gm_us, resistor_kohm, release_ua, band_ua)
