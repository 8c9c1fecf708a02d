from fukara.record import FolderRecord

# gate capacitance per gate area of sg13_lv_pmos in inversion, from an ngspice operating point at tt
CGG_FF_PER_UM2 = 7.5
# gm/ID at ss and 125 C as a share of its value at tt and 27 C, for the same current and size
SS_GM_ID_SHARE = 0.8
HEADROOM_MARGIN_V = 0.05


class PredictError(ValueError):
    pass


def vdsat_v(gm_id: float) -> float:
    if gm_id <= 0:
        raise PredictError(f"gm_id: must be positive, not {gm_id}")
    return 2.0 / gm_id


def copier_gate_cap_ff(record: FolderRecord) -> float:
    devices = record.folds + 1
    return devices * record.groups["copier"].area_um2 * CGG_FF_PER_UM2


def ix_stack_ss_v(copier_gm_id_tt: float, cascode_gm_id_tt: float) -> float:
    return (vdsat_v(copier_gm_id_tt * SS_GM_ID_SHARE) + vdsat_v(cascode_gm_id_tt * SS_GM_ID_SHARE)
            + HEADROOM_MARGIN_V)
