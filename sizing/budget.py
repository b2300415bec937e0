"""Budgets and errors that the OTA sizing and the element sizing share."""
import math
from dataclasses import dataclass

K_OVER_Q = 8.617333262e-5      # V/K


def thermal_voltage(temp_c):
    return K_OVER_Q * (temp_c + 273.15)


def saturation(point, temp_c):
    """|VDS| at which a device at this point leaves triode: 4 UT in weak inversion, about 2/(gm/ID) above
    it, whichever is larger."""
    return max(4 * thermal_voltage(temp_c), 2 / point["gm_id"])


class SizingError(Exception):
    pass


@dataclass
class Budget:
    name: str
    value: float
    limit: float
    sense: str                  # "max" or "min"
    where: str                  # the corner or point that decides it
    unit: str = ""
    key: str = ""               # its entry in the plan's limits

    @property
    def margin(self):
        return self.limit - self.value if self.sense == "max" else self.value - self.limit

    @property
    def passed(self):
        return self.margin >= 0


def worst(name, values, limit, sense, unit="", key=""):
    """The budget at its worst corner; values maps a corner to its figure."""
    if not values:
        raise SizingError(f"{name}: no corner to judge")
    for corner, value in values.items():
        if value is None or (isinstance(value, float) and math.isnan(value)):
            raise SizingError(f"{name}: no figure at {corner}")
    pick = max if sense == "max" else min
    corner = pick(values, key=lambda c: values[c])
    return Budget(name, values[corner], limit, sense, corner, unit, key)
