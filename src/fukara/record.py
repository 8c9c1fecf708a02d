import json
import os
import tempfile
from pathlib import Path
from typing import Literal

from pydantic import BaseModel, ConfigDict, Field, ValidationError, field_validator, model_validator

from fukara import kit


class RecordError(ValueError):
    pass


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

    @model_validator(mode="after")
    def kit_minimum(self):
        device = kit.device(self.model)
        finger = self.w_um / self.fingers
        if self.l_um < device.min_l_um:
            raise ValueError(f"l_um: {self.l_um} um is below the kit's minimum of {device.min_l_um} um")
        if finger < device.min_w_um:
            raise ValueError(f"w_um: a finger of {finger:g} um is below the kit's minimum of {device.min_w_um} um")
        if not kit.finger_ok(finger):
            raise ValueError(
                f"fingers: a finger of {finger:g} um under {kit.SMALL_FINGER_UM} um must be a multiple of "
                f"{kit.FINGER_GRID_NM} nm, or the PCell draws it without contacts")
        return self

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


class FolderRecord(Strict):
    kit: str
    block: Literal["folder"]
    folds: int = Field(ge=2)
    fold_current_ua: float = Field(gt=0)
    vdd: float = Field(gt=0)
    keep_alive_ua: float = Field(ge=0)
    regulated_input: bool
    groups: dict[str, DeviceGroup]
    targets: dict[str, float]
    predicted: dict[str, float]
    made: Made

    @field_validator("kit")
    @classmethod
    def known_kit(cls, value):
        kit.check(value)
        return value

    @model_validator(mode="after")
    def copier_groups(self):
        for name in ("copier", "copier_cascode"):
            if name not in self.groups:
                raise ValueError(f"groups.{name}: missing, the copier needs it")
            if self.groups[name].model != "sg13_lv_pmos":
                raise ValueError(f"groups.{name}.model: the copier is PMOS, not {self.groups[name].model}")
        return self


def _message(error: ValidationError) -> str:
    lines = []
    for item in error.errors():
        loc = [str(part) for part in item["loc"]]
        field = ".".join(loc)
        text = item["msg"].removeprefix("Value error, ")
        head = text.split(":")[0]
        if item["type"] == "missing":
            lines.append(f"{field}: missing field")
        elif loc and head == loc[-1]:
            lines.append(field + text[len(head):])
        elif head.replace("_", "").replace(".", "").isalnum() and ":" in text:
            lines.append(f"{field}.{text}" if field else text)
        else:
            lines.append(f"{field}: {text}")
    return "; ".join(lines)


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


SUFFIX_UNITS = {"mv": "mV", "ff": "fF", "ns": "ns", "ua": "uA", "pct": "%"}


def unit_of(name: str) -> str:
    """The unit of a figure such as copier_vdsat_ss_mv, from the last word of its name, or 1/V for a gm/ID."""
    words = name.split("_")
    if len(words) > 1 and words[-1] in SUFFIX_UNITS:
        return SUFFIX_UNITS[words[-1]]
    if any(words[k:k + 2] == ["gm", "id"] for k in range(len(words) - 1)):
        return "1/V"
    raise RecordError(f"{name}: no known unit, the name must end in "
                      f"{', '.join('_' + suffix for suffix in SUFFIX_UNITS)} or hold gm_id")
