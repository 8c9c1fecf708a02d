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


def stage_cell(record: FolderRecord) -> str:
    return f"copier{record.folds}_stage"


STAGE_PORTS = ["vdd", "vss", "gate", "fast", "iin", "ibias", "vbn", "vcn", "vbx", "vcpu"]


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


def stage(record: FolderRecord, source: str) -> str:
    """The regulated input stage of the record, which drives the core's gate line from its fast node."""
    if record.stage is None:
        raise ValueError("the sizing record holds no regulated stage")
    cell = stage_cell(record)
    groups = record.stage.groups
    lines = [_header(cell, source), f".subckt {cell} {' '.join(STAGE_PORTS)}"]

    # input and sense diode
    _units(lines, "Min", "fast", "vbn", "iin", groups["input"])
    _units(lines, "Msense", "dsense", "fast", "vdd", groups["sense"])
    _units(lines, "Csense", "fast", "vbx", "dsense", _like(groups["sense_cascode"], groups["sense"]))
    _units(lines, "Mcopy", "dcopy", "fast", "vdd", groups["copy"])
    _units(lines, "Ccopy", "zin", "vbx", "dcopy", _like(groups["copy_cascode"], groups["copy"]))

    # gain k onto the gate line
    _units(lines, "Mmin", "smin", "zin", "vss", groups["mirror_in"])
    _units(lines, "Cmin", "zin", "vcn", "smin", _like(groups["mirror_cascode"], groups["mirror_in"]))
    _units(lines, "Mmout", "smout", "zin", "vss", groups["mirror_out"])
    _units(lines, "Cmout", "gate", "vcn", "smout", _like(groups["mirror_cascode"], groups["mirror_out"]))

    # bias reference, fast node sink and pull-up
    bias, bias_cascode = groups["bias"], groups["bias_cascode"]
    for name, drain in (("ref", "ibias"), ("sink", "fast"), ("pdsink", "vbp")):
        lines.append(_device(f"M{name}", f"s{name}", "ibias", "vss", bias))
        lines.append(_device(f"C{name}", drain, "vcn", f"s{name}", bias_cascode))
    _units(lines, "Mpd", "spu_ref", "vbp", "vdd", groups["pullup_ref"])
    _units(lines, "Cpd", "vbp", "vcpu", "spu_ref", _like(groups["pullup_cascode"], groups["pullup_ref"]))
    _units(lines, "Mpu", "spu", "vbp", "vdd", groups["pullup"])
    _units(lines, "Cpu", "gate", "vcpu", "spu", _like(groups["pullup_cascode"], groups["pullup"]))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"


def _like(cascode, device):
    """The cascode group with one unit for each unit of the device it stacks on."""
    return cascode.model_copy(update={"units": device.units})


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
