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


@dataclass(frozen=True)
class Weighting:
    """the four weighting amplifiers, each one held-current common-emitter stage; the networks are
    drawn for the mean unit count and impedance-scaled by mean/units to every tap"""

    units: tuple = (2, 6, 7, 3)
    # each tap's held current against its units times the unit current; sets the weight's fraction
    fractions: tuple = (0.6001, 1.0720, 1.2241, 0.6001)
    loading: float = 6.0
    # each delay section's electrical length at 140 GHz, set so that the null falls on 105 GHz
    delay_degrees: float = 373.172
    # "resistor": the base is fed from the sense node; "amplifier": an error amplifier holds the
    # sense drop to a reference drop
    feedback: str = "amplifier"
    # sense resistor of one unit at fraction 1, and the base feed of one unit
    unit_sense_ohm: float = 440.0
    unit_feed_ohm: float = 40000.0
    amplifier_unit_sense_ohm: float = 250.0
    amplifier_unit_feed_ohm: float = 41600.0
    amplifier_unit_base_ohm: float = 16800.0
    # networks at the mean unit count, 140 GHz
    input_mim_ff: float = 54.0
    input_stub_ohm: float = 40.0
    input_stub_degrees: float = 51.3
    output_mim_ff: float = 135.0
    output_stub_ohm: float = 40.0
    output_stub_degrees: float = 52.2
    bypass_pf: float = 1.0
    vcc_bypass_pf: float = 3.0
    # series damping of each stub's bypass
    input_damping_ohm: float = 0.0
    output_damping_ohm: float = 8.0
    # a shunt at the output port, which the series MIM leaves lossless at low frequencies, where mu
    # would otherwise fall to 1; it costs about 0.1 dB at 140 GHz
    output_shunt_ohm: float = 2000.0

    @property
    def taps(self):
        return len(self.units)

    @property
    def mean_units(self):
        return sum(self.units) / len(self.units)

    def scale(self, tap):
        """impedance scale of tap (0 first) against the mean design"""
        return self.mean_units / self.units[tap]

    def load_ohm(self, tap, z0=50.0):
        return self.loading * z0 * self.scale(tap)

    def validate(self):
        if len(self.fractions) != len(self.units):
            raise ValueError(f"{len(self.fractions)} fractions for {len(self.units)} taps")
        for units in self.units:
            if units < 1:
                raise ValueError(f"units = {units}: at least one unit per tap")
        for fraction in self.fractions:
            if not 0.6 <= fraction <= 1.4:
                raise ValueError(f"fraction {fraction}: the held current sets only the weight's fraction, 0.6 to 1.4")
        if self.feedback not in ("resistor", "amplifier"):
            raise ValueError(f"feedback {self.feedback!r}: resistor or amplifier")
        if not 2 <= self.loading <= 6:
            raise ValueError(f"loading M = {self.loading}: 2 to 6")
        if self.unit_feed_ohm / max(self.units) < 2000:
            raise ValueError(f"unit_feed_ohm = {self.unit_feed_ohm}: the largest tap's feed falls under 2 kohm")
        return self


WEIGHTING = Weighting()


@dataclass(frozen=True)
class Parasitics:
    """the layout's planned parasitics, carried on schematic before any of the cells is drawn; lengths
    in um. Each kind can be left out for the study of its effect."""

    stacks: bool = True
    buses: bool = True
    bypass_leads: bool = True
    lines: bool = True
    # base and collector: a square via stack from Metal1 to TopMetal2 and the wiring rule's longest
    # lateral run to its foot
    stack_um: float = 4.0
    lateral_um: float = 5.0
    lateral_width_um: float = 1.0
    lateral_metal: str = "Metal2"
    # emitter: a Metal2 strap to the ring's Metal1 beside the device
    emitter_um: float = 3.0
    emitter_width_um: float = 1.0
    # TopMetal2 buses over the units, fed at the middle of the row
    bus_width_um: float = 4.0
    # the TopMetal2 feed that rises to a bypass MIM's top plate
    mim_feed_um: float = 4.0
    # a bypass is split into branches of their own lead until each resonates above this
    bypass_resonance_hz: float = 200e9
    # first floor plan: W-amp outputs at this pitch along the row, the combiners above them
    tap_pitch_um: float = 300.0
    clearance_um: float = 20.0

    def validate(self):
        for name in ("stacks", "buses", "bypass_leads", "lines"):
            if not isinstance(getattr(self, name), bool):
                raise ValueError(f"{name} = {getattr(self, name)!r}: True or False")
        for name in ("stack_um", "lateral_width_um", "emitter_um", "emitter_width_um", "bus_width_um",
                     "mim_feed_um", "tap_pitch_um", "clearance_um", "bypass_resonance_hz"):
            if not getattr(self, name) > 0:
                raise ValueError(f"{name} = {getattr(self, name)}: must be positive")
        if not 0 < self.lateral_um <= 5.0:
            raise ValueError(f"lateral_um = {self.lateral_um}: the wiring rule allows 0 to 5 um")
        if self.bus_width_um < 2.0 or self.mim_feed_um < 2.0:
            raise ValueError("a TopMetal2 bus or feed under the kit's 2 um")
        return self


PARASITICS = Parasitics()
NONE = Parasitics(stacks=False, buses=False, bypass_leads=False, lines=False)
