from fukara.record import FolderRecord


def um(value: float) -> str:
    return f"{value:g}u"


def device_names(folds: int) -> list[str]:
    return ["in"] + [f"cp{k}" for k in range(1, folds)] + ["ix"]


def output_net(device: str) -> str:
    return "iin" if device == "in" else ("ix" if device == "ix" else f"i{device}")


def _device(name, drain, gate, source, group):
    return (f"X{name} {drain} {gate} {source} vdd sg13_lv_pmos "
            f"w={um(group.w_um)} l={um(group.l_um)} ng={group.fingers}")


def copier_cell(record: FolderRecord) -> str:
    return f"copier{record.folds}"


def copier_ports(record: FolderRecord) -> list[str]:
    names = device_names(record.folds)
    return ["vdd", "vcp"] + [output_net(name) for name in names]


def copier(record: FolderRecord, source: str) -> str:
    cell = copier_cell(record)
    mirror = record.groups["copier"]
    cascode = record.groups["copier_cascode"]
    lines = [
        f"* {cell}, written by fukara build from {source}; edit the sizing record, not this file",
        f".subckt {cell} {' '.join(copier_ports(record))}",
    ]
    for name in device_names(record.folds):
        out = output_net(name)
        for unit in range(1, mirror.units + 1):
            lines.append(_device(f"M{name}_{unit}", f"d{name}", "iin", "vdd", mirror))
        for unit in range(1, cascode.units + 1):
            lines.append(_device(f"C{name}_{unit}", out, "vcp", f"d{name}", cascode))
    lines.append(f".ends {cell}")
    return "\n".join(lines) + "\n"
