import json
import os
import tempfile
from pathlib import Path
from typing import Literal

from pydantic import BaseModel, ConfigDict, Field, ValidationError, field_validator, model_validator

from fukara import kit


class RecordError(ValueError):
    pass


class Faults(ValueError):
    """Every fault that one validator found, each a field path below the value it checks and a text."""

    def __init__(self, faults: list[tuple[tuple[str, ...], str]]):
        super().__init__("; ".join(f"{'.'.join(path)}: {text}" for path, text in faults))
        self.faults = faults


class Strict(BaseModel):
    model_config = ConfigDict(extra="forbid")


class DeviceGroup(Strict):
    model: str
    w_um: float = Field(gt=0, description="width of one unit, all its fingers together")
    l_um: float = Field(gt=0)
    fingers: int = Field(ge=1)
    units: int = Field(ge=1, description="unit devices in parallel that make one device of the group")

    @field_validator("model")
    @classmethod
    def known_model(cls, value):
        kit.device(value)
        return value

    @model_validator(mode="wrap")
    @classmethod
    def kit_minimum(cls, data, handler):
        # the minimum checks also run beside a failed field, on the fields that did not fail
        group, faults = _validated(handler, data)
        failed = {path[0] for path, _ in faults if path}
        if group is not None:
            values = group.model_dump()
        elif isinstance(data, dict):
            values = {name: value for name, value in data.items() if name not in failed}
        else:
            raise Faults(faults)
        model, l_um, w_um, fingers = (values.get(name) for name in ("model", "l_um", "w_um", "fingers"))
        if model not in kit.DEVICES:
            if faults:
                raise Faults(faults)
            return group
        device = kit.DEVICES[model]
        if isinstance(l_um, (int, float)) and l_um < device.min_l_um:
            faults.append((("l_um",), f"{l_um} um is below the kit's minimum of {device.min_l_um} um"))
        if isinstance(w_um, (int, float)) and isinstance(fingers, (int, float)) and fingers >= 1:
            finger = w_um / fingers
            if finger < device.min_w_um:
                faults.append((("w_um",), f"a finger of {finger:g} um is below the kit's minimum of "
                                          f"{device.min_w_um} um"))
            if not kit.finger_ok(finger):
                faults.append((("fingers",),
                               f"a finger of {finger:g} um under {kit.SMALL_FINGER_UM} um must be a multiple of "
                               f"{kit.FINGER_GRID_NM} nm, or the PCell draws it without contacts"))
        if faults:
            raise Faults(faults)
        return group

    @property
    def total_w_um(self) -> float:
        return self.w_um * self.units

    @property
    def area_um2(self) -> float:
        return self.w_um * self.l_um * self.units


class Made(Strict):
    command: str
    method: str
    seed: int | None
    trials: int = Field(ge=0)
    tables: dict[str, str]
    notes: list[str] = Field(default_factory=list, description="what the sizing left out, with the reason")


class Passive(Strict):
    model: str
    w_um: float = Field(gt=0)
    l_um: float = Field(gt=0)

    @model_validator(mode="after")
    def kit_minimum(self):
        passive = kit.passive(self.model)
        faults = []
        if self.w_um < passive.min_w_um:
            faults.append((("w_um",), f"{self.w_um:g} um is below the kit's minimum of {passive.min_w_um} um"))
        if self.l_um < passive.min_l_um:
            faults.append((("l_um",), f"{self.l_um:g} um is below the kit's minimum of {passive.min_l_um} um"))
        if faults:
            raise Faults(faults)
        return self


class Resistor(Passive):
    model: Literal["rppd"]


class Capacitor(Passive):
    model: Literal["cap_cmim"]


BOOSTER_GROUPS = {
    "input": "sg13_lv_nmos", "clamp": "sg13_lv_nmos", "sense": "sg13_lv_pmos", "mirror": "sg13_lv_nmos",
    "compare": "sg13_lv_nmos", "excess": "sg13_lv_nmos", "pull": "sg13_lv_nmos", "enable_n": "sg13_lv_nmos",
    "enable_p": "sg13_lv_pmos", "switch": "sg13_lv_pmos",
}
# the ratio booster also pulls the gate line up on a falling step, the offset booster sinks a bias current
RATIO_GROUPS = {
    "excess_up": "sg13_lv_nmos", "turn": "sg13_lv_nmos", "turn_diode": "sg13_lv_pmos", "pull_up": "sg13_lv_pmos",
    "buffer_n": "sg13_lv_nmos", "buffer_p": "sg13_lv_pmos", "switch_up": "sg13_lv_nmos",
}
OFFSET_GROUPS = {"offset": "sg13_lv_nmos", "limit": "sg13_lv_nmos"}


class Booster(Strict):
    """The copier's booster, cut off at rest. Sense copies of the copier device compare the fast node with the
    gate line, and the excess of one over the other, past a dead zone, is mirrored onto the gate line. The dead
    zone is a current ratio (compare units over mirror units) or a bias current (offset)."""
    topology: Literal["ratio", "offset"]
    resistor: Resistor
    bias_ua: float = Field(ge=0, description="the offset booster's bias current, which sets its dead zone")
    groups: dict[str, DeviceGroup]

    @model_validator(mode="after")
    def parts(self):
        wanted = dict(BOOSTER_GROUPS, **(RATIO_GROUPS if self.topology == "ratio" else OFFSET_GROUPS))
        faults = []
        for name, model in wanted.items():
            if name not in self.groups:
                faults.append((("groups", name), f"missing, the {self.topology} booster needs it"))
            elif self.groups[name].model != model:
                faults.append((("groups", name, "model"), f"must be {model}, not {self.groups[name].model}"))
        for name in self.groups:
            if name not in wanted:
                faults.append((("groups", name), f"not a group of the {self.topology} booster"))
        if faults:
            raise Faults(faults)
        mirror, compare = self.groups["mirror"], self.groups["compare"]
        if (compare.w_um, compare.l_um) != (mirror.w_um, mirror.l_um):
            faults.append((("groups", "compare"), "must have the mirror's unit W and L, so that their ratio is "
                                                  "the ratio of their units"))
        if self.groups["sense"].units != mirror.units:
            faults.append((("groups", "mirror", "units"), "must equal the sense units, since each sense copy "
                                                          "feeds a mirror diode of its own size"))
        if self.topology == "ratio" and not compare.units > mirror.units:
            faults.append((("groups", "compare", "units"), f"{compare.units} units against {mirror.units} of the "
                                                           f"mirror leave no dead zone, the ratio must exceed 1"))
        if self.topology == "offset":
            if compare.units != mirror.units:
                faults.append((("groups", "compare", "units"), "must equal the mirror's units, since the offset "
                                                               "booster's dead zone is its bias current"))
            if not self.bias_ua > 0:
                faults.append((("bias_ua",), "must be positive, or the offset booster has no dead zone"))
        elif self.bias_ua != 0:
            faults.append((("bias_ua",), "the ratio booster takes no bias current, it must be 0"))
        if faults:
            raise Faults(faults)
        return self

    @property
    def ratio(self) -> float:
        return self.groups["compare"].units / self.groups["mirror"].units


COMPARATOR_GROUPS = {
    "inverter_n": "sg13_lv_nmos", "inverter_p": "sg13_lv_pmos", "output_n": "sg13_lv_nmos",
    "output_p": "sg13_lv_pmos", "sense_low_n": "sg13_lv_nmos", "sense_low_p": "sg13_lv_pmos",
    "sense_high_n": "sg13_lv_nmos", "sense_high_p": "sg13_lv_pmos", "clamp_up": "sg13_lv_nmos",
    "clamp_down": "sg13_lv_pmos",
}


class Comparator(Strict):
    """The current comparator: a feedback inverter with RC and CC, a second inverter of the same size, two
    output inverters, and node clamps driven by two sense inverters with trip points either side."""
    topology: Literal["sense clamp"]
    groups: dict[str, DeviceGroup]
    rc: Resistor
    cc: Capacitor

    @model_validator(mode="wrap")
    @classmethod
    def parts(cls, data, handler):
        # the groups are checked beside any other fault, so that one record reports them together
        part, faults = _validated(handler, data)
        groups = part.groups if part is not None else (data.get("groups") if isinstance(data, dict) else None)
        if not isinstance(groups, dict):
            raise Faults(faults)
        # a group whose model already failed is not checked again
        failed = {path[:3] for path, _ in faults}
        for name, model in COMPARATOR_GROUPS.items():
            group = groups.get(name)
            found = group.get("model") if isinstance(group, dict) else getattr(group, "model", None)
            if name not in groups:
                faults.append((("groups", name), "missing, the comparator needs it"))
            elif not {("groups", name), ("groups", name, "model")} & failed and found != model:
                faults.append((("groups", name, "model"), f"must be {model}, not {found}"))
        for name in groups:
            if name not in COMPARATOR_GROUPS:
                faults.append((("groups", name), "not a group of the comparator"))
        if faults:
            raise Faults(faults)
        return part


class FolderRecord(Strict):
    kit: str
    block: Literal["folder"]
    folds: int = Field(ge=2)
    fold_current_ua: float = Field(gt=0)
    vdd: float = Field(gt=0)
    keep_alive_ua: float = Field(ge=0)
    groups: dict[str, DeviceGroup]
    comparator: Comparator | None = None
    boosters: dict[str, Booster] = Field(default_factory=dict)
    booster: str | None = Field(default=None, description="the booster that the copier uses, a key of boosters")
    targets: dict[str, float]
    predicted: dict[str, float]
    made: Made

    @model_validator(mode="after")
    def chosen_booster(self):
        faults = []
        for name, part in self.boosters.items():
            if name != part.topology:
                faults.append((("boosters", name), f"holds the {part.topology} booster, the key must name it"))
        if self.booster is not None and self.booster not in self.boosters:
            faults.append((("booster",), f"'{self.booster}' is not a key of boosters"))
        if faults:
            raise Faults(faults)
        return self

    @field_validator("kit")
    @classmethod
    def known_kit(cls, value):
        kit.check(value)
        return value

    @field_validator("groups", mode="wrap")
    @classmethod
    def copier_groups(cls, value, handler):
        # The faults of the groups themselves are gathered first, so that one record
        # reports them together with a missing or NMOS copier group.
        groups, faults = _validated(handler, value)
        groups = value if groups is None else groups
        if not isinstance(groups, dict):
            raise Faults(faults)

        # a group whose model already failed is not checked again
        failed = {path[:2] for path, _ in faults}
        for name in ("copier", "copier_cascode"):
            if name not in groups:
                faults.append(((name,), "missing, the copier needs it"))
                continue
            group = groups[name]
            model = group.get("model") if isinstance(group, dict) else getattr(group, "model", None)
            if not {(name,), (name, "model")} & failed and model != "sg13_lv_pmos":
                faults.append(((name, "model"), f"the copier is PMOS, not {model}"))
        if faults:
            raise Faults(faults)
        return groups


def _validated(handler, value):
    """The value that pydantic's own checks make of value, or None, with the faults they found."""
    try:
        return handler(value), []
    except ValidationError as error:
        return None, _faults(error)


def _faults(error: ValidationError) -> list[tuple[tuple[str, ...], str]]:
    found = []
    for item in error.errors():
        loc = tuple(str(part) for part in item["loc"])
        cause = item.get("ctx", {}).get("error")
        if isinstance(cause, Faults):
            found += [(loc + path, text) for path, text in cause.faults]
            continue
        text = item["msg"].removeprefix("Value error, ")
        head, colon, rest = text.partition(":")
        if item["type"] == "missing":
            found.append((loc, "missing field"))
        elif loc and head == loc[-1]:
            found.append((loc, rest.strip()))
        elif head.replace("_", "").replace(".", "").isalnum() and colon:
            found.append((loc + tuple(head.split(".")), rest.strip()))
        else:
            found.append((loc, text))
    return found


def _message(error: ValidationError) -> str:
    return "; ".join(f"{'.'.join(path)}: {text}" if path else text for path, text in _faults(error))


def parse(data: dict) -> FolderRecord:
    try:
        return FolderRecord.model_validate(data)
    except ValidationError as error:
        raise RecordError(_message(error)) from None


def load(path: str | Path) -> FolderRecord:
    path = Path(path)
    try:
        data = json.loads(path.read_text())
    except FileNotFoundError:
        raise RecordError(f"{path}: no such sizing record") from None
    except json.JSONDecodeError as error:
        raise RecordError(f"{path}: not JSON ({error})") from None
    if not isinstance(data, dict):
        raise RecordError(f"{path}: a sizing record is a JSON object")
    return parse(data)


def write_atomic(path: str | Path, text: str) -> None:
    path = Path(path)
    path.parent.mkdir(parents=True, exist_ok=True)
    handle, temporary = tempfile.mkstemp(dir=path.parent, prefix=f".{path.name}.")
    try:
        with os.fdopen(handle, "w") as stream:
            stream.write(text)
        # mkstemp makes the file private, a generated view is not
        mask = os.umask(0)
        os.umask(mask)
        os.chmod(temporary, 0o666 & ~mask)
        os.replace(temporary, path)
    except BaseException:
        Path(temporary).unlink(missing_ok=True)
        raise


SUFFIX_UNITS = {"mv": "mV", "ff": "fF", "ns": "ns", "ua": "uA", "pct": "%", "kohm": "kOhm"}


def unit_of(name: str) -> str:
    """The unit of a figure such as copier_vdsat_ss_mv, from the last word of its name, or 1/V for a gm/ID."""
    words = name.split("_")
    if len(words) > 1 and words[-1] in SUFFIX_UNITS:
        return SUFFIX_UNITS[words[-1]]
    if any(words[k:k + 2] == ["gm", "id"] for k in range(len(words) - 1)):
        return "1/V"
    raise RecordError(f"{name}: no known unit, the name must end in "
                      f"{', '.join('_' + suffix for suffix in SUFFIX_UNITS)} or hold gm_id")
