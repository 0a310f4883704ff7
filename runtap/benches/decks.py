import sys
from pathlib import Path

from runtap import design
from runtap.benches import figures
from runtap.cells import chain
from runtap.kit import files, inputs

NOTICE = "* written by runtap.benches.decks from runtap.design; edit those, not this file"
# 105, 135, 140 and 145 GHz are points of the sweep, and the low sweep covers the supply lead's
# resonance; the last 0 keeps sp from computing noise, which is ten times slower with the bias's MOS
SWEEP = "sp lin 600 0.5G 300G 0"
LOW_SWEEP = "sp dec 10 100meg 1G 0"
# every control block that writes with wrdata first sets wr_vecnames, so that each file heads its columns with the
# vectors' names, which runtap.benches.figures checks
VECTOR_NAMES = "set wr_vecnames"
S_PARAMETERS = " ".join(figures.TWO_PORT.values())


class DeckError(ValueError):
    pass


def lead(source="{vdd}"):
    """the supply lead of every bench, 1 nH and 0.5 ohm, and its bare variant after alterparam lead = 0"""
    return [".param lead=1", f"vsupply supply 0 {source}", "rlead supply lead_end {lead ? 0.5 : 1u}",
            "llead lead_end vcc {lead ? 1n : 1f}"]


def rail_lines(parameters, scale=1.0):
    return ["* estimated vcc routing to the amplifiers", *chain.rail_lines(parameters, scale)]


def amplifier_lines(parameters):
    numbers = range(1, parameters.taps + 1)
    return ["xdut " + " ".join([f"tap{tap}" for tap in numbers] + [f"out{tap}" for tap in numbers]
                               + [f"rail{tap}" for tap in numbers] + [f"sense{tap}" for tap in numbers]) + " 0 wamp",
            "* trims at their nominal setting; the output amplifier's bias sinks feed from vcc",
            "xbias vcc vcc vcc " + " ".join(f"sense{tap}" for tap in numbers) + " "
            + " ".join(f"trim{tap}" for tap in numbers) + " 0 tap_bias"]


def port_lines(parameters, driven):
    """the driven tap and its output as the two ports; the other taps and outputs at their loads"""
    lines = ["* taps at their line loads, outputs at the combiner's 50 ohm"]
    for tap in range(1, parameters.taps + 1):
        load = f"{parameters.load_ohm(tap - 1):.6g}"
        if tap == driven:
            lines += [f"vport1 tap{tap} 0 dc 0 ac 1 portnum 1 z0 {load}",
                      f"vport2 out{tap} 0 dc 0 ac 0 portnum 2 z0 50"]
        else:
            lines += [f"rtap{tap} tap{tap} 0 {load}", f"rout{tap} out{tap} 0 50"]
    return lines


def wamp_sp(parameters, tap):
    """one weighting amplifier as a two-port; ngspice's sp takes about twenty times longer with
    eight ports than with two, so each tap has its own deck"""
    lines = [f"wamp_sp_tap{tap}: weighting amplifier {tap} as a two-port from its tap to its combiner port",
             NOTICE, *lead(), *rail_lines(parameters), *amplifier_lines(parameters), *port_lines(parameters, tap),
             ".control", VECTOR_NAMES]
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        for sweep, suffix in ((SWEEP, ""), (LOW_SWEEP, "_low")):
            lines += [sweep, f"wrdata s_{variant}{suffix}.txt {S_PARAMETERS}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _collector(tap, units):
    return " + ".join(f"@q.xdut.xwamp{tap}.xq{unit}.qnpn13g2[ic]" for unit in range(1, units + 1))


def wamp_area(parameters=design.WEIGHTING):
    """each amplifier with its first unit's area moved by +10% and -10% through the instance's own
    area parameter, the one that the kit's mismatch library draws; the transfer from each tap's
    source to its output, whose ratio to the nominal run equals that of S21, and the weight, the
    transfer from the tap to the output"""
    taps = parameters.taps
    lines = ["wamp_area: one unit's area moved by 10% in each weighting amplifier, op and ac at 105 and 140 GHz",
             NOTICE, *lead(), *rail_lines(parameters), *amplifier_lines(parameters),
             "* every tap driven through its line load, outputs at the combiner's 50 ohm"]
    for tap in range(1, taps + 1):
        lines += [f"vsource{tap} source{tap} 0 dc 0 ac 1",
                  f"rtap{tap} source{tap} tap{tap} {parameters.load_ohm(tap - 1):.6g}",
                  f"rout{tap} out{tap} 0 50"]
    lines += [".control", VECTOR_NAMES]
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        for tap in range(1, taps + 1):
            device = f"@q.xdut.xwamp{tap}.xq1.qnpn13g2[area]"
            for state, area in (("nominal", 1.0), ("plus", 1.1), ("minus", 0.9)):
                lines += [f"alter {device} = {area}", "op",
                          f"let current = {_collector(tap, parameters.units[tap - 1])}",
                          f'set current_{state} = "$&current"',
                          "ac lin 36 105G 140G",
                          f"wrdata area{tap}_{state}_{variant}.txt {figures.AREA_VECTOR.format(tap=tap)}",
                          f"let {figures.WEIGHT_VECTOR} = v(out{tap}) / v(tap{tap})",
                          f"wrdata weight{tap}_{state}_{variant}.txt {figures.WEIGHT_VECTOR}"]
            lines.append(f"alter {device} = 1.0")
            lines += ["let current_ma = 1000 * $current_nominal",
                      f"echo tap{tap}_current_ma_{variant} = $&current_ma"]
            for state in ("plus", "minus"):
                lines += [f"let current_pct = 100 * ($current_{state} / $current_nominal - 1)",
                          f"echo tap{tap}_{state}_current_pct_{variant} = $&current_pct"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def _filter(parameters, title, body, source="{vdd}", rail=1.0):
    return [title, NOTICE, *lead(source), *body, *rail_lines(parameters, rail), *chain.composition()]


# the rail's variants of the sp bench, by the scale of its estimated length
RAILS = {"chain_sp_rail_half": 0.5, "chain_sp_rail_long": 1.5}


def chain_sp(parameters=design.WEIGHTING, rail=1.0):
    title = "chain_sp: S-parameters of the schematic filter, with and without the supply lead"
    rail = inputs.number("rail", rail, "", DeckError)
    if rail != 1.0:
        names = [name for name, scale in RAILS.items() if scale == rail]
        if not names:
            raise DeckError(f"rail {rail!r}: the sp bench's rail is at 1 or {' or '.join(map(str, RAILS.values()))} "
                            "times its length")
        title = f"{names[0]}: S-parameters of the schematic filter with the vcc rail at {rail:g} times its length"
    lines = _filter(parameters, title, ["* ports; trims open, at their nominal setting",
                            "vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"],
                    rail=rail)
    lines += [".control", VECTOR_NAMES, "op", "let icc_ma = -1000 * i(vsupply)", "print icc_ma"]
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        for sweep, suffix in ((SWEEP, ""), (LOW_SWEEP, "_low")):
            lines += [sweep, f"wrdata s_{variant}{suffix}.txt {S_PARAMETERS}"]
    return "\n".join(lines + [".endc", ".end", ""])


# each tap's weight phase at 105 GHz, the mean of the nominal filter's at typical, slow and fast rounded to
# the degree; the report gives each sample's distance from it
WEIGHT_CENTRES_DEG = (-175, -151, -155, -142)


def chain_mc(parameters=design.WEIGHTING, centres_deg=WEIGHT_CENTRES_DEG):
    if not isinstance(centres_deg, (tuple, list)) or len(centres_deg) != parameters.taps:
        raise DeckError(f"centres_deg {centres_deg} does not give one centre for each of {parameters.taps} taps")
    centres_deg = [inputs.number(f"the centre of tap {tap}", centre, "degrees", DeckError)
                   for tap, centre in enumerate(centres_deg, start=1)]
    lines = _filter(parameters, "chain_mc: image rejection of the schematic filter in one mismatch sample, trims nominal",
                    ["vport1 rf_in 0 dc 0 ac 1 portnum 1 z0 50", "vport2 rf_out 0 dc 0 ac 0 portnum 2 z0 50"])
    lines += ["* 105 and 140 GHz are the sweep's ends; a tap's weight is the transfer from its tap to its",
              "* combiner port, and its phase is taken after turning it back by the tap's centre, so that a",
              "* weight near 180 degrees cannot wrap; the report refuses a phase more than 90 degrees off centre",
              ".control",
              "sp lin 36 105G 140G 0", "let rejection = db(s_2_1[35]) - db(s_2_1[0])",
              'set lead_value = "$&rejection"', "ac lin 36 105G 140G"]
    for tap, centre in zip(range(1, parameters.taps + 1), centres_deg):
        lines += [f"let weight = v(out{tap})[0] / v(tap{tap})[0]",
                  "let weight_db = db(weight)", f"let centre = {centre:g} * pi / 180",
                  "let turned = weight * (cos(centre) - j(sin(centre)))",
                  "let weight_deg = 180 / pi * (centre + ph(turned))",
                  f"echo weight{tap}_db = $&weight_db", f"echo weight{tap}_deg = $&weight_deg",
                  f"let tap_db = db(v(tap{tap})[0])", f"echo tap{tap}_db = $&tap_db"]
    lines += ["alterparam lead = 0", "reset",
              "sp lin 36 105G 140G 0", "let rejection_bare_db = db(s_2_1[35]) - db(s_2_1[0])",
              "let rejection_lead_db = $lead_value", "let rejection_db = rejection_bare_db",
              "if rejection_lead_db < rejection_bare_db", "  let rejection_db = rejection_lead_db", "end",
              "echo rejection_lead_db = $&rejection_lead_db", "echo rejection_bare_db = $&rejection_bare_db",
              "echo rejection_db = $&rejection_db", ".endc", ".end", ""]
    return "\n".join(lines)


def chain_noise(parameters=design.WEIGHTING):
    lines = _filter(parameters, "chain_noise: noise figure of the schematic filter at 140 GHz from a 50 ohm source, "
                    "with and without the supply lead",
                    ["vin source 0 dc 0 ac 1", "rsource source rf_in 50",
                     "* the load is the next stage, so its noise is left out",
                     "rload rf_out 0 50 noisy=0"])
    lines += ["* the source resistor runs at the bench's 27 C; the noise figure refers to 290 K",
              ".control"]
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        lines += ["noise v(rf_out) vin lin 1 140G 140G",
                  "let added = inoise_spectrum^2 - 4 * 1.380649e-23 * 300.15 * 50",
                  "let figure = 10 * log10(1 + added / (4 * 1.380649e-23 * 290 * 50))",
                  f'set {variant}_value = "$&figure"']
    lines += ["let nf_lead_db = $lead_value", "let nf_bare_db = $bare_value", "let nf_db = nf_bare_db",
              "if nf_lead_db > nf_bare_db", "  let nf_db = nf_lead_db", "end",
              "echo nf_lead_db = $&nf_lead_db", "echo nf_bare_db = $&nf_bare_db", "echo nf_db = $&nf_db", ".endc", ".end", ""]
    return "\n".join(lines)


def bias_startup(parameters=design.WEIGHTING):
    ramp = f"pwl(0 0 {figures.RAMP_END_S * 1e6:g}u {{vdd}})"
    lines = _filter(parameters, "bias_startup: supply current of the schematic filter after a 1 us ramp of vcc, with and "
                    "without the supply lead", ["rsource rf_in 0 50", "rload rf_out 0 50"], source=ramp)
    lines += [".control", VECTOR_NAMES]
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        lines += [f"tran 5n {figures.STARTUP_STOP_S * 1e6:g}u", f"let {figures.STARTUP_VECTOR} = -i(vsupply)",
                  f"wrdata startup_{variant}.txt {figures.STARTUP_VECTOR}"]
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


def chain_op(parameters=design.WEIGHTING):
    """supply current with every branch, and each weighting amplifier's collector current"""
    lines = _filter(parameters, "chain_op: operating point of the schematic filter, with and without the supply lead",
                    ["rsource rf_in 0 50", "rload rf_out 0 50"])
    lines.append(".control")
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        lines += ["op", "let icc = -1000 * i(vsupply)", f'set icc_{variant} = "$&icc"']
        for tap in range(1, parameters.taps + 1):
            units = " + ".join(f"@q.xwamp.xwamp{tap}.xq{unit}.qnpn13g2[ic]"
                               for unit in range(1, parameters.units[tap - 1] + 1))
            lines += [f"let current = 1000 * ({units})", f"echo tap{tap}_ic_ma_{variant} = $&current"]
        lines.append(f"echo icc_ma_{variant} = $icc_{variant}")
    lines += ["let icc_ma = $icc_lead", "if $icc_bare > $icc_lead", "  let icc_ma = $icc_bare", "end",
              "echo icc_ma = $&icc_ma", ".endc", ".end", ""]
    return "\n".join(lines)


# each trim pin is driven from 0 V, where its sink is off, to 0.8 V, where its sink takes about a quarter of
# the smallest tap's current at slow; a pin left open sits at its own reference's gate, 0.48 to 0.54 V
TRIM_VOLTS = tuple(round(0.1 * step, 1) for step in range(9))
# the step is measured 5 mV either side of the open pin
TRIM_STEP_V = 0.005


def _trim_point(parameters, variant, label, pin, volts):
    """one operating point's line of the log: variant, label, pin, volts, then the taps' and the output
    stages' collector currents and the supply current in mA"""
    lines = ["op"]
    names = []
    for tap in range(1, parameters.taps + 1):
        units = " + ".join(f"@q.xwamp.xwamp{tap}.xq{unit}.qnpn13g2[ic]"
                           for unit in range(1, parameters.units[tap - 1] + 1))
        lines.append(f"let tap{tap} = 1000 * ({units})")
        names.append(f"tap{tap}")
    for stage in (1, 2):
        lines.append(f"let stage{stage} = 1000 * (@q.xoutput.xq{stage}_1.qnpn13g2[ic] "
                     f"+ @q.xoutput.xq{stage}_2.qnpn13g2[ic])")
        names.append(f"stage{stage}")
    lines.append("let icc = -1000 * i(vsupply)")
    names.append("icc")
    lines.append(f"echo trim_point {variant} {label} {pin} {volts} " + " ".join(f"$&{name}" for name in names))
    return lines


def trim_pins(parameters=design.WEIGHTING):
    """each trim pin driven over its range with the others open, and every pin at the end of its range that
    raises the supply current; runtap.benches.trim_pins reads the log"""
    taps = range(1, parameters.taps + 1)
    body = ["rsource rf_in 0 50", "rload rf_out 0 50",
            "* a pin is open behind 1 Tohm until the control block drives it"]
    for tap in taps:
        body += [f"vpin{tap} pin{tap} 0 dc 0", f"rpin{tap} trim{tap} pin{tap} 1e12"]
    lines = _filter(parameters, "trim_pins: each trim pin of the schematic filter over its range, with and without "
                    "the supply lead", body)
    lines.append(".control")
    for variant in ("lead", "bare"):
        if variant == "bare":
            lines += ["alterparam lead = 0", "reset"]
        lines += _trim_point(parameters, variant, "open", 0, 0)
        lines.append("let supply = v(vcc)")
        for tap in taps:
            lines += [f"let open{tap} = v(trim{tap})", f'set open{tap} = "$&open{tap}"']
        lines.append(f"echo trim_open {variant} $&supply " + " ".join(f"$&open{tap}" for tap in taps))
        for tap in taps:
            lines.append(f"alter rpin{tap} = 1e-3")
            for volts in TRIM_VOLTS:
                lines.append(f"alter vpin{tap} dc = {volts:g}")
                lines += _trim_point(parameters, variant, "sweep", tap, f"{volts:g}")
                if volts == TRIM_VOLTS[0]:
                    lines.append(f'set icc{tap}_low = "$&icc"')
                if volts == TRIM_VOLTS[-1]:
                    lines.append(f'set icc{tap}_high = "$&icc"')
            # a vector lives in the plot that made it, so the step's voltage is kept in a variable across op
            for label, sign in (("up", "+"), ("down", "-")):
                lines += [f"let volts = $open{tap} {sign} {TRIM_STEP_V:g}", f'set {label}{tap} = "$&volts"',
                          f"alter vpin{tap} dc = ${label}{tap}"]
                lines += _trim_point(parameters, variant, label, tap, f"${label}{tap}")
            lines.append(f"alter rpin{tap} = 1e12")
        for tap in taps:
            lines += [f"alter rpin{tap} = 1e-3", f"if $icc{tap}_low > $icc{tap}_high",
                      f"  alter vpin{tap} dc = {TRIM_VOLTS[0]:g}", "else",
                      f"  alter vpin{tap} dc = {TRIM_VOLTS[-1]:g}", "end"]
        lines += _trim_point(parameters, variant, "raise", 0, 0)
    lines += [".endc", ".end", ""]
    return "\n".join(lines)


GENERATED = {"wamp_area": wamp_area, "chain_sp": chain_sp, "chain_mc": chain_mc, "chain_noise": chain_noise,
             "chain_op": chain_op, "bias_startup": bias_startup, "trim_pins": trim_pins}


def write(folder, parameters=design.WEIGHTING):
    folder = Path(folder)
    for tap in range(1, parameters.taps + 1):
        files.write_text(folder / f"wamp_sp_tap{tap}.sp", wamp_sp(parameters, tap))
    for name, generate in GENERATED.items():
        files.write_text(folder / f"{name}.sp", generate(parameters))
    for name, scale in RAILS.items():
        files.write_text(folder / f"{name}.sp", chain_sp(parameters, scale))


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.decks")
    write(sys.argv[1] if len(sys.argv) > 1 else "benches")
