from fukara.record import FolderRecord


def um(value: float) -> str:
    return f"{value:g}u"


def device_names(folds: int) -> list[str]:
    return ["in"] + [f"cp{k}" for k in range(1, folds)] + ["ix"]


def output_net(device: str) -> str:
    return "iin" if device == "in" else ("ix" if device == "ix" else f"i{device}")


def _device(name, drain, gate, source, group, bulk=None):
    if bulk is None:
        bulk = "vss" if group.model == "sg13_lv_nmos" else "vdd"
    return (f"X{name} {drain} {gate} {source} {bulk} {group.model} "
            f"w={um(group.w_um)} l={um(group.l_um)} ng={group.fingers}")


def copier_cell(record: FolderRecord) -> str:
    return f"copier{record.folds}"


def copier_ports(record: FolderRecord) -> list[str]:
    names = device_names(record.folds)
    return ["vdd", "vcp"] + [output_net(name) for name in names]


def core_cell(record: FolderRecord) -> str:
    return f"copier{record.folds}_core"


def core_ports(record: FolderRecord) -> list[str]:
    return ["vdd", "vcp", "gate", "fast"] + copier_ports(record)[3:]


def _header(cell: str, source: str) -> str:
    return f"* {cell}, written by fukara build from {source}; edit the sizing record, not this file"


def _mirror(record: FolderRecord, cell: str, ports: list[str], gate: str, input_drain: str, source: str) -> str:
    mirror = record.groups["copier"]
    cascode = record.groups["copier_cascode"]
    lines = [_header(cell, source), f".subckt {cell} {' '.join(ports)}"]
    for name in device_names(record.folds):
        out = input_drain if name == "in" else output_net(name)
        for unit in range(1, mirror.units + 1):
            lines.append(_device(f"M{name}_{unit}", f"d{name}", gate, "vdd", mirror))
        for unit in range(1, cascode.units + 1):
            lines.append(_device(f"C{name}_{unit}", out, "vcp", f"d{name}", cascode))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def copier(record: FolderRecord, source: str) -> str:
    return _mirror(record, copier_cell(record), copier_ports(record), "iin", "iin", source)


def copier_core(record: FolderRecord, source: str) -> str:
    """The copier with its gate line and the input cascode's drain on pins of their own, for a regulated input."""
    return _mirror(record, core_cell(record), core_ports(record), "gate", "fast", source)


def _units(lines, name, drain, gate, source, group, bulk=None):
    for unit in range(1, group.units + 1):
        lines.append(_device(f"{name}_{unit}", drain, gate, source, group, bulk))


def booster_cell(record: FolderRecord, topology: str) -> str:
    return f"copier{record.folds}_boost_{topology}"


def booster_ports(topology: str) -> list[str]:
    ports = ["vdd", "vss", "gate", "fast", "iin", "vbn"]
    return ports + ["bias"] if topology == "offset" else ports


def booster(record: FolderRecord, topology: str, source: str) -> str:
    """The booster of the record with its input device, the resistor from fast to the gate line and the clamps,
    for copier_core's gate and fast pins."""
    if topology not in record.boosters:
        raise ValueError(f"the sizing record holds no {topology} booster")
    part = record.boosters[topology]
    groups = part.groups
    cell = booster_cell(record, topology)
    lines = [_header(cell, source), f".subckt {cell} {' '.join(booster_ports(topology))}"]

    # input device, resistor and clamps
    _units(lines, "Min", "fast", "vbn", "iin", groups["input"])
    lines.append(f"XRg fast gate vss rppd w={um(part.resistor.w_um)} l={um(part.resistor.l_um)}")
    _units(lines, "Kdown", "gate", "gate", "fast", groups["clamp"])
    _units(lines, "Kup", "fast", "fast", "gate", groups["clamp"])

    # the fast copy against the gate copy at x
    _units(lines, "Pg", "ng", "gate", "vdd", groups["sense"])
    _units(lines, "Ng", "ng", "ng", "vss", groups["mirror"])
    _units(lines, "Px", "x", "fast", "vdd", groups["sense"])
    _units(lines, "Nx", "x", "ng", "vss", groups["compare"])
    if topology == "offset":
        _units(lines, "Ob", "bias", "bias", "vss", groups["offset"])
        _units(lines, "Ox", "x", "bias", "vss", groups["offset"])

    # pull-down: the excess at x mirrored, through a switch that is off at rest
    _units(lines, "Dx", "x", "x", "vss", groups["excess"])
    if topology == "offset":
        # the bias current also caps the drive, so that a fast corner does not slam the gate line
        _units(lines, "Lpd", "pd", "bias", "pl", groups["limit"])
        _units(lines, "Mpd", "pl", "x", "vss", groups["pull"])
    else:
        _units(lines, "Mpd", "pd", "x", "vss", groups["pull"])
    _units(lines, "En", "xb", "x", "vss", groups["enable_n"])
    _units(lines, "Ep", "xb", "x", "vdd", groups["enable_p"])
    _units(lines, "Spd", "pd", "xb", "gate", groups["switch"], bulk="vdd")

    if topology == "ratio":
        # the gate copy against the fast copy at y, and the pull-up
        _units(lines, "Pf", "nf", "fast", "vdd", groups["sense"])
        _units(lines, "Nf", "nf", "nf", "vss", groups["mirror"])
        _units(lines, "Py", "y", "gate", "vdd", groups["sense"])
        _units(lines, "Ny", "y", "nf", "vss", groups["compare"])
        _units(lines, "Dy", "y", "y", "vss", groups["excess_up"])
        _units(lines, "My", "z", "y", "vss", groups["turn"])
        _units(lines, "Dz", "z", "z", "vdd", groups["turn_diode"])
        _units(lines, "Mpu", "pu", "z", "vdd", groups["pull_up"])
        _units(lines, "Bn", "yb", "y", "vss", groups["buffer_n"])
        _units(lines, "Bp", "yb", "y", "vdd", groups["buffer_p"])
        _units(lines, "Cn", "yen", "yb", "vss", groups["buffer_n"])
        _units(lines, "Cp", "yen", "yb", "vdd", groups["buffer_p"])
        _units(lines, "Spu", "pu", "yen", "gate", groups["switch_up"], bulk="vss")
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


COMPARATOR_CELL = "comparator"
COMPARATOR_PORTS = ["vdd", "vss", "in", "b", "bn"]


def _inverter(lines, name, out, gate, n_group, p_group):
    _units(lines, f"N{name}", out, gate, "vss", n_group)
    _units(lines, f"P{name}", out, gate, "vdd", p_group)


def comparator(record: FolderRecord, source: str) -> str:
    """The current comparator of the record, with its node clamps."""
    if record.comparator is None:
        raise ValueError("the sizing record holds no comparator")
    part = record.comparator
    groups = part.groups
    lines = [_header(COMPARATOR_CELL, source), f".subckt {COMPARATOR_CELL} {' '.join(COMPARATOR_PORTS)}"]

    # feedback inverter and its twin
    _inverter(lines, "first", "out1", "in", groups["inverter_n"], groups["inverter_p"])
    lines.append(f"XRc in out1 vss rppd w={um(part.rc.w_um)} l={um(part.rc.l_um)}")
    lines.append(f"XCc in out1 cap_cmim w={um(part.cc.w_um)} l={um(part.cc.l_um)}")
    _inverter(lines, "second", "out2", "out1", groups["inverter_n"], groups["inverter_p"])

    # outputs
    _inverter(lines, "bn", "bn", "out2", groups["output_n"], groups["output_p"])
    _inverter(lines, "b", "b", "bn", groups["output_n"], groups["output_p"])

    # node clamps, each driven by a sense inverter; the PMOS clamp has its own well tied to the node
    _inverter(lines, "low", "sl", "in", groups["sense_low_n"], groups["sense_low_p"])
    _inverter(lines, "high", "sh", "in", groups["sense_high_n"], groups["sense_high_p"])
    _units(lines, "Mup", "vdd", "sl", "in", groups["clamp_up"])
    _units(lines, "Mdown", "vss", "sh", "in", groups["clamp_down"], bulk="in")
    lines.append(f".ends {COMPARATOR_CELL}")
    return "\n".join(lines) + "\n"
