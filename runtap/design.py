from dataclasses import dataclass, field

RPPD_SHEET_OHM = 260.0


@dataclass(frozen=True)
class TapRow:
    """provisional sizes from the plan's budget; the sizing study replaces them"""

    # last-stage units per tap, the ratio that nulls 105 GHz on a lossless line with M = 4
    last_units: tuple = (4, 3, 5, 4)
    first_units: tuple = (1, 1)
    unit_nx: int = 1
    input_mim_um: float = 8.0
    interstage_mim_um: float = 8.0
    output_mim_um: float = 8.0
    # base feed of one unit; a stage of n units gets 1/n of it
    unit_feed_ohm: float = 10000.0
    feed_width_um: float = 0.5

    @property
    def stages(self):
        return len(self.first_units) + 1

    @property
    def taps(self):
        return len(self.last_units)

    def units(self, stage, tap):
        """units of a stage (0 first) in a tap (0 first)"""
        if stage < len(self.first_units):
            return self.first_units[stage]
        return self.last_units[tap]

    def feed_ohm(self, stage, tap):
        return self.unit_feed_ohm / self.units(stage, tap)

    def feed_length_um(self, stage, tap):
        return round(self.feed_ohm(stage, tap) / RPPD_SHEET_OHM * self.feed_width_um / 0.005) * 0.005

    def mim_um(self, position):
        """MIM side at position 0 (input) to stages (output)"""
        if position == 0:
            return self.input_mim_um
        if position == self.stages:
            return self.output_mim_um
        return self.interstage_mim_um

    def validate(self):
        if self.unit_nx < 1 or self.unit_nx > 10:
            raise ValueError(f"unit_nx = {self.unit_nx}: 1 to 10 emitters")
        for units in self.first_units + self.last_units:
            if units < 1:
                raise ValueError(f"units = {units}: at least one unit per stage")
        if self.unit_feed_ohm / max(self.first_units + self.last_units) < 2000:
            raise ValueError(f"unit_feed_ohm = {self.unit_feed_ohm}: the largest stage's feed falls under 2 kohm")
        for position in range(self.stages + 1):
            if self.mim_um(position) < 1.14:
                raise ValueError(f"MIM side {self.mim_um(position)} um is under the kit's 1.14 um")
        return self


DEFAULT = TapRow()
