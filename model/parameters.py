import json
import math
from dataclasses import asdict, dataclass, fields
from pathlib import Path

from kahcds.schedule import read_package

TRIM_BITS = read_package()["TRIM_BITS"]


class ParameterError(ValueError):
    pass


@dataclass(frozen=True)
class Parameters:
    corner: str
    seed: int
    temp_c: float
    vdd: float
    reference_step_v: float
    cx_step_v: float
    ramp_slope_v: tuple
    ramp_pedestal_v: float
    ota_dc_gain_db: float
    flip_gain_error: float
    flip_offset_v: float
    input_gain: float
    comparator_trip_v: float
    comparator_noise_v: float
    transfer_noise_v: float
    reset_noise_v: float
    settling_error: float


KEYS = tuple(field.name for field in fields(Parameters))
POSITIVE = ("vdd", "reference_step_v", "cx_step_v", "ota_dc_gain_db", "input_gain")
NOT_NEGATIVE = ("comparator_noise_v", "transfer_noise_v", "reset_noise_v", "settling_error")


def _number(key, value):
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise ParameterError(f"{key} = {value!r} is not a finite number")
    return float(value)


def from_dict(values):
    if not isinstance(values, dict):
        raise ParameterError("the parameters must be one object")
    missing = [key for key in KEYS if key not in values]
    unknown = sorted(set(values) - set(KEYS))
    if missing:
        raise ParameterError(f"missing parameters: {', '.join(missing)}")
    if unknown:
        raise ParameterError(f"unknown parameters: {', '.join(unknown)}")

    checked = {}
    for key in KEYS:
        value = values[key]
        if key == "corner":
            if not isinstance(value, str) or not value:
                raise ParameterError(f"corner = {value!r} is not a corner name")
            checked[key] = value
        elif key == "seed":
            if isinstance(value, bool) or not isinstance(value, int):
                raise ParameterError(f"seed = {value!r} is not an integer")
            checked[key] = value
        elif key == "ramp_slope_v":
            if not isinstance(value, (list, tuple)) or len(value) != TRIM_BITS + 1:
                raise ParameterError(f"ramp_slope_v needs {TRIM_BITS + 1} slopes, code 0 then each bit alone")
            slopes = tuple(_number(key, slope) for slope in value)
            if min(slopes) <= 0:
                raise ParameterError("ramp_slope_v holds a slope that is not positive")
            checked[key] = slopes
        else:
            checked[key] = _number(key, value)

    for key in POSITIVE:
        if checked[key] <= 0:
            raise ParameterError(f"{key} = {checked[key]} must be positive")
    for key in NOT_NEGATIVE:
        if checked[key] < 0:
            raise ParameterError(f"{key} = {checked[key]} must not be negative")
    if checked["settling_error"] >= 1:
        raise ParameterError("settling_error must be below 1")
    return Parameters(**checked)


def load(path):
    path = Path(path)
    try:
        text = path.read_text()
    except OSError as error:
        raise ParameterError(f"cannot read {path}: {error.strerror}") from None
    try:
        values = json.loads(text)
    except json.JSONDecodeError as error:
        raise ParameterError(f"{path} is not JSON: {error}") from None
    return from_dict(values)


def dump(params, path):
    values = asdict(params)
    values["ramp_slope_v"] = list(params.ramp_slope_v)
    Path(path).write_text(json.dumps(values, indent=2) + "\n")
