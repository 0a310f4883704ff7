from dataclasses import dataclass

from runtap import design
from runtap.cells import shared
from runtap.cells.out_amp import rppd, rppd_length_um

PORTS = ("vcc", "bias1", "bias2", "tsink1", "tsink2", "tsink3", "tsink4",
         "trim1", "trim2", "trim3", "trim4", "gnd")

LEAST_MIRROR_LENGTH_UM = 0.5
# the kit's Rppd.e least body length
LEAST_RPPD_UM = 0.5


@dataclass(frozen=True)
class TapBias:
    """an rppd into a diode-connected sg13_lv_nmos, mirrored by unit fingers, for the output amplifier, and a
    reference of its own for each trim; currents in mA, sizes in um"""

    bias_ma: tuple = (0.05, 0.05)
    # 0.05 mA for each unit of the tap
    trim_ma: tuple = tuple(round(0.05 * units, 4) for units in design.WEIGHTING.units)
    # the current of one finger; master_ohm sets it at the typical corner
    unit_ma: float = 0.025
    master_units: int = 2
    master_ohm: float = 14900.0
    master_width_um: float = 1.0
    finger_um: float = 2.0
    length_um: float = 1.0
    # each trim's own reference runs one finger at the master's current per finger, so that a driven pin
    # moves only its own sink
    trim_reference_units: int = 1
    trim_reference_ohm: float = 29800.0
    trim_reference_width_um: float = 1.0

    def units(self, current):
        return round(current / self.unit_ma)

    def validate(self):
        if len(self.bias_ma) != 2 or len(self.trim_ma) != 4:
            raise ValueError("tap_bias has two bias currents and four trim currents")
        if not self.unit_ma > 0:
            raise ValueError(f"unit_ma = {self.unit_ma}: must be positive")
        for current in self.bias_ma + self.trim_ma:
            if not current > 0 or abs(current / self.unit_ma - self.units(current)) > 1e-6:
                raise ValueError(f"current {current} mA is not a whole number of {self.unit_ma} mA units")
        for name in ("master_units", "trim_reference_units"):
            units = getattr(self, name)
            if isinstance(units, bool) or not isinstance(units, int) or units < 1:
                raise ValueError(f"{name} = {units!r}: a whole number of at least 1")
        if self.length_um < LEAST_MIRROR_LENGTH_UM:
            raise ValueError(f"length_um = {self.length_um}: mirrors need {LEAST_MIRROR_LENGTH_UM} um for matching")
        if self.finger_um < 0.15:
            raise ValueError(f"finger_um = {self.finger_um}: under the kit's 0.15 um")
        for ohms, width in ((self.master_ohm, self.master_width_um),
                            (self.trim_reference_ohm, self.trim_reference_width_um)):
            if rppd_length_um(ohms, width) < LEAST_RPPD_UM:
                raise ValueError(f"rppd of {ohms:g} ohm and {width:g} um is shorter than {LEAST_RPPD_UM} um")
        return self


DEFAULT = TapBias()


def nmos(name, drain, gate, units, parameters):
    width = units * parameters.finger_um
    return f"x{name} {drain} {gate} gnd gnd sg13_lv_nmos w={width:g}u l={parameters.length_um:g}u ng={units}"


def schematic(parameters=DEFAULT):
    p = parameters.validate()
    rows = ["* tap_bias", shared.NOTICE, ".subckt tap_bias " + " ".join(PORTS),
            "* output amplifier master",
            rppd("rmaster", "vcc", "master", p.master_ohm, p.master_width_um),
            nmos("mmaster", "master", "master", p.master_units, p),
            "* out_amp bias"]
    for index, current in enumerate(p.bias_ma, start=1):
        rows.append(nmos(f"mbias{index}", f"bias{index}", "master", p.units(current), p))
    rows.append("* tap trims, each with its own reference")
    for index, current in enumerate(p.trim_ma, start=1):
        rows.append(rppd(f"rtrim{index}", "vcc", f"trim{index}", p.trim_reference_ohm, p.trim_reference_width_um))
        rows.append(nmos(f"mreference{index}", f"trim{index}", f"trim{index}", p.trim_reference_units, p))
        rows.append(nmos(f"mtrim{index}", f"tsink{index}", f"trim{index}", p.units(current), p))
    rows += [".ends", ""]
    return "\n".join(rows)
