import math
import re
import statistics
import sys
from pathlib import Path

from runtap import design
from runtap.benches import decks, figures as post, parasitic_study, trim_pins
from runtap.cells import passives
from runtap.kit import files, inputs, rst

CORNERS = ("typical", "slow", "fast")
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")
# the forms in which ngspice prints a number: print and meas write printf's %e with numdgt digits, and echo's $&
# writes %G, which has six significant digits at most and no trailing zero or point; a number of the last form cut
# to a shorter one of the same form looks whole
PRINTED = re.compile(r"-?\d\.\d+e[+-]\d{2,3}")
ECHOED = re.compile(r"-?(\d+(\.\d*[1-9])?)(E[+-]\d{2,3})?")
ECHOED_DIGITS = 6
# the logs of a run: ngspice's, whose other lines are ngspice's own, and the post script's or the command
# bench's, which figures.show writes and whose every line must be a figure in its form
LOGS = {"run.log": "ngspice", "post.log": "show", "command.log": "show"}
LIMIT_DB = 30.0
# the plan's margin before layout for the worst Monte Carlo sample at every corner
TARGET_DB = 32.0
# the rail's variants of the sp bench may move the rejection by less than this
RAIL_MOVE_DB = 1.0
PHASE_WINDOW_DEG = 90.0
# at 27 C
THERMAL_VOLTAGE = 0.025865
FORMS_DECK = Path(__file__).resolve().parents[2] / "benches" / "wamp_forms.sp"


class ReportError(ValueError):
    pass


def figures(folder):
    """every 'name = value' line of a run's ngspice log and its post script's log, or of a command bench's log,
    as the name to a list of (log, value as written); pick reads one"""
    folder = inputs.path("folder", folder, ReportError)
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise ReportError(f"{folder}: no run.log or command.log")
    found = {}
    for log in logs:
        text = log.read_text(errors="replace")
        if text and not text.endswith("\n"):
            raise ReportError(f"{log}: the last line is cut, it has no line end")
        for number, line in enumerate(text.splitlines(), start=1):
            match = FIGURE.match(line)
            if LOGS[log.name] == "show" and (match is None or not post.SHOWN.fullmatch(match[2])):
                raise ReportError(f"{log}: line {number} is not a figure as the post script writes it: {line[:60]!r}")
            if match is not None:
                found.setdefault(match[1], []).append((log.name, match[2]))
    return found


def pick(table, name, where):
    """the figure's one value, in the form of the log that gives it and in the range of its kind"""
    if name not in table:
        raise ReportError(f"{where}: no figure {name}")
    if len(table[name]) > 1:
        raise ReportError(f"{where}: {name} is given {len(table[name])} times, in "
                          + ", ".join(f"{log} as {text}" for log, text in table[name]))
    (log, text), = table[name]
    if LOGS[log] == "ngspice" and not _printed(text):
        raise ReportError(f"{where}: {name} = {text} in {log} is not a number as ngspice prints it")
    return post.held(name, float(text), where, ReportError)


def _printed(text):
    """whether the text is a number in one of the forms in which ngspice prints"""
    if PRINTED.fullmatch(text):
        return True
    match = ECHOED.fullmatch(text)
    return match is not None and len(re.sub(r"\D", "", match[1]).lstrip("0")) <= ECHOED_DIGITS


class Runs:
    """figures of signoff sim's runs under build/signoff"""

    def __init__(self, root):
        self.root = inputs.path("root", root, ReportError)

    def folder(self, bench, point):
        return self.root / f"fir4.sim.{bench}" / "spec" / bench / point

    def get(self, bench, point, name):
        return pick(figures(self.folder(bench, point)), name, f"{bench} at {point}")

    def samples(self, bench, name, count, corner="typical"):
        count = inputs.whole("count", count, ReportError, least=1)
        values = []
        for sample in range(1, count + 1):
            values.append(self.get(bench, f"{corner}_sample_{sample}", name))
        return values


def _row(cells):
    return [f"{cell:.2f}" if isinstance(cell, float) else str(cell) for cell in cells]


FILTER_FIGURES = (("gain at 140 GHz (dB)", "chain_sp", "gain_db"),
                  ("rejection at 105 GHz (dB)", "chain_sp", "rejection_db"),
                  ("least rejection, 135 to 145 GHz over its image at 110 to 100 GHz (dB)", "chain_sp",
                   "mirrored_rejection_db"),
                  ("worst S11, 135 to 145 GHz (dB)", "chain_sp", "s11_worst_db"),
                  ("worst S22, 135 to 145 GHz (dB)", "chain_sp", "s22_worst_db"),
                  ("3 dB bandwidth (GHz)", "chain_sp", "bw3db_ghz"),
                  ("frequency of the S21 peak (GHz)", "chain_sp", "peak_ghz"),
                  ("noise figure at 140 GHz (dB)", "chain_noise", "nf_db"),
                  ("supply current (mA)", "chain_op", "icc_ma"),
                  ("least mu of the filter, 1 to 300 GHz", "chain_sp", "mu_min"),
                  ("least mu of the filter, 0.1 to 300 GHz", "chain_sp", "mu_min_low"),
                  ("settling after the vcc ramp (us)", "bias_startup", "settle_us"))


def filter_table(runs):
    rows = [_row([label, *[runs.get(bench, corner, name) for corner in CORNERS], bench])
            for label, bench, name in FILTER_FIGURES]
    least = [min(runs.get(f"wamp_sp_tap{tap}", corner, "mu_min") for tap in range(1, 5)) for corner in CORNERS]
    rows.append(_row(["least mu of the weighting amplifiers, 1 to 300 GHz", *least, "wamp_sp_tap1 to 4"]))
    return _table(["figure", *CORNERS, "run"], rows)


def _table(header, rows):
    return rst.list_table(header, rows) + "\n"


def amplifier_table(runs, parameters=design.WEIGHTING):
    header = ["tap", "units", "corner", "Ic (mA)", "S21 140 GHz (dB)", "S21 105 GHz (dB)", "phase 105 GHz (deg)",
              "worst S11 (dB)", "least mu"]
    rows = []
    for tap in range(1, parameters.taps + 1):
        for corner in CORNERS:
            bench = f"wamp_sp_tap{tap}"
            rows.append(_row([tap, parameters.units[tap - 1], corner,
                              runs.get("chain_op", corner, f"tap{tap}_ic_ma_lead"),
                              runs.get(bench, corner, "gain_db"), runs.get(bench, corner, "image_gain_db_lead"),
                              runs.get(bench, corner, "image_phase_deg_lead"),
                              runs.get(bench, corner, "s11_worst_db"), runs.get(bench, corner, "mu_min")]))
    return _table(header, rows)


def area_table(runs, parameters=design.WEIGHTING):
    header = ["tap", "units", "Ic (mA)", "Ic +10% (%)", "Ic -10% (%)", "S21 105 GHz +10% (dB)",
              "phase 105 GHz +10% (deg)", "S21 140 GHz +10% (dB)", "phase 140 GHz +10% (deg)"]
    rows = []
    for tap in range(1, parameters.taps + 1):
        get = lambda name: runs.get("wamp_area", "typical", name)
        rows.append(_row([tap, parameters.units[tap - 1], get(f"tap{tap}_current_ma_lead"),
                          get(f"tap{tap}_plus_current_pct_lead"), get(f"tap{tap}_minus_current_pct_lead"),
                          get(f"tap{tap}_plus_image_db"), get(f"tap{tap}_plus_image_deg"),
                          get(f"tap{tap}_plus_signal_db"), get(f"tap{tap}_plus_signal_deg")]))
    return _table(header, rows)


def form_a_sense_ohm(deck=FORMS_DECK):
    """the sense rppd of form A in the forms study, by the kit model's sheet and head resistance"""
    text = Path(deck).read_text()
    block = text.split(".subckt wamp_form_a ")[1].split(".ends")[0]
    match = re.search(r"^xrsense vcc sense gnd rppd w=([\d.]+)u l=([\d.]+)u", block, re.M)
    if match is None:
        raise ReportError(f"{deck}: no sense rppd in wamp_form_a")
    return passives.rppd_ohms(float(match[1]), float(match[2]))


def closed_form_rows(runs):
    """form A's current change for one of four units moved by 10%: VT ln(1 + 0.1/4) over the collector
    current's drop on the sense resistor, and the same with the unit's measured VBE shift"""
    ideal = THERMAL_VOLTAGE * math.log(1 + 0.1 / 4)
    ratio = runs.get("unit_vbe", "typical", "ratio")
    rows = []
    for label, scale in (("form A in closed form, ideal VBE shift (%)", 1.0),
                         ("form A in closed form, VBE shift of unit_vbe (%)", ratio)):
        values = [100 * ideal * scale / (runs.get("wamp_forms", corner, "a_ic_ma") * 1e-3 * form_a_sense_ohm())
                  for corner in CORNERS]
        rows.append(_row([label, *values, "n/a", "n/a", "n/a"]))
    return rows


MONTE_CARLO = {"typical": "chain_mc", "slow": "chain_mc_slow", "fast": "chain_mc_fast"}


def _monte_carlo(corner):
    if corner not in MONTE_CARLO:
        raise ReportError(f"corner {corner!r} is not one of {', '.join(MONTE_CARLO)}")
    return MONTE_CARLO[corner]


def mc_summary(runs, count, corner="typical"):
    values = runs.samples(_monte_carlo(corner), "rejection_db", count, corner)
    return {"worst": min(values), "held": sum(value >= LIMIT_DB for value in values),
            "target": sum(value >= TARGET_DB for value in values), "count": count,
            "median": statistics.median(values), "values": values}


def parasitic_table(runs):
    """the filter with no planned parasitic, each kind alone and all, a column for each"""
    names = list(parasitic_study.variants())
    labels = {"rejection_db": "rejection at 105 GHz (dB)", "gain_db": "gain at 140 GHz (dB)",
              "peak_ghz": "frequency of the S21 peak (GHz)", "s11_worst_db": "worst S11, 135 to 145 GHz (dB)"}
    rows = []
    for figure in parasitic_study.FIGURES:
        for corner in CORNERS:
            rows.append(_row([f"{labels[figure]}, {corner}",
                              *[runs.get("parasitic_study", corner, f"{figure}_{name}") for name in names]]))
    return _table(["figure", *[parasitic_study.TITLES[name] for name in names]], rows)


def rail_moves(runs):
    """each corner's largest change of the rejection at 105 GHz between the sp bench and its rail variants"""
    moves = {}
    for corner in CORNERS:
        nominal = runs.get("chain_sp", corner, "rejection_db")
        moves[corner] = max(abs(runs.get(bench, corner, "rejection_db") - nominal) for bench in decks.RAILS)
    return moves


def rail_table(runs):
    header = ["figure", *CORNERS, "run"]
    rows = []
    for bench, scale in [("chain_sp", 1.0), *decks.RAILS.items()]:
        for label, name in (("rejection at 105 GHz (dB)", "rejection_db"), ("gain at 140 GHz (dB)", "gain_db")):
            rows.append(_row([f"{label}, rail at {scale:g} times its length",
                              *[runs.get(bench, corner, name) for corner in CORNERS], bench]))
    moves = rail_moves(runs)
    for corner, move in moves.items():
        if not move < RAIL_MOVE_DB:
            raise ReportError(f"the rail's variants move the rejection at {corner} by {move:.2f} dB, not under "
                              f"{RAIL_MOVE_DB:g} dB; the W-amps' vcc bypass no longer holds the rail off the RF path")
    rows.append(_row(["largest change of the rejection (dB)", *[moves[corner] for corner in CORNERS],
                      ", ".join(["chain_sp", *decks.RAILS])]))
    return _table(header, rows)


def weight_phases(runs, tap, count, corner="typical", centres_deg=decks.WEIGHT_CENTRES_DEG):
    """one tap's weight phase in each Monte Carlo sample; chain_mc measures it from the tap's centre, so a
    phase more than 90 degrees off centre means that the design has moved away from the centres"""
    tap = inputs.whole("tap", tap, ReportError, least=1)
    if tap > len(centres_deg):
        raise ReportError(f"tap {tap} has no weight centre in {centres_deg}")
    centre = centres_deg[tap - 1]
    bench = _monte_carlo(corner)
    values = runs.samples(bench, f"weight{tap}_deg", count, corner)
    for sample, value in enumerate(values, start=1):
        if abs(value - centre) > PHASE_WINDOW_DEG:
            raise ReportError(f"{bench} at {corner}_sample_{sample}: weight{tap}_deg = {value:g} lies more than "
                              f"{PHASE_WINDOW_DEG:g} degrees from the tap's centre, {centre:g}")
    return values


def weight_spread_table(runs, count, parameters=design.WEIGHTING):
    """each tap's weight spread at 105 GHz in the kit's Monte Carlo against the model from one unit's
    area sensitivity, n independent units of 10% sigma each"""
    header = ["tap", "units", "sigma (dB), Monte Carlo", "sigma (dB), area model", "sigma (deg), Monte Carlo",
              "sigma (deg), area model"]
    rows = []
    for tap in range(1, parameters.taps + 1):
        units = parameters.units[tap - 1]
        magnitude = runs.samples("chain_mc", f"weight{tap}_db", count)
        phase = weight_phases(runs, tap, count)
        get = lambda name: runs.get("wamp_area", "typical", name)
        model_db = abs(get(f"tap{tap}_plus_weight_image_db") - get(f"tap{tap}_minus_weight_image_db")) / 2 \
            * math.sqrt(units)
        model_deg = abs(get(f"tap{tap}_plus_weight_image_deg") - get(f"tap{tap}_minus_weight_image_deg")) / 2 \
            * math.sqrt(units)
        rows.append(_row([tap, units, statistics.stdev(magnitude), model_db, statistics.stdev(phase), model_deg]))
    return _table(header, rows)


def spread_shares(runs, count, corner, parameters=design.WEIGHTING):
    """each tap's share of the spread of the residual at 105 GHz: the tap's voltage times its weight's
    complex spread over the Monte Carlo, squared, over the sum of the squares"""
    bench = _monte_carlo(corner)
    spreads = []
    for tap in range(1, parameters.taps + 1):
        magnitude = runs.samples(bench, f"weight{tap}_db", count, corner)
        phase = weight_phases(runs, tap, count, corner)
        level = statistics.mean(runs.samples(bench, f"tap{tap}_db", count, corner)) + statistics.mean(magnitude)
        relative = math.hypot(statistics.stdev(magnitude) * math.log(10) / 20, math.radians(statistics.stdev(phase)))
        spreads.append((statistics.stdev(magnitude), statistics.stdev(phase), 10 ** (level / 20) * relative))
    total = sum(spread ** 2 for _, _, spread in spreads)
    if not total > 0:
        raise ReportError(f"{bench} at {corner}: the weights do not spread")
    return [(magnitude, phase, 100 * spread ** 2 / total) for magnitude, phase, spread in spreads]


def share_table(runs, count, parameters=design.WEIGHTING):
    header = ["tap", "units", "corner", "sigma (dB)", "sigma (deg)", "share of the null's spread (%)", "run"]
    rows = []
    shares = {corner: spread_shares(runs, count, corner, parameters) for corner in CORNERS}
    for tap in range(1, parameters.taps + 1):
        for corner in CORNERS:
            rows.append(_row([tap, parameters.units[tap - 1], corner, *shares[corner][tap - 1], MONTE_CARLO[corner]]))
    return _table(header, rows)


def forms_table(runs):
    """the two feedback forms for one tap of four units, at each corner"""
    header = ["figure", *[f"{form}, {corner}" for form in ("A", "B") for corner in CORNERS]]
    rows = []
    for label, bench, name in (("tap current (mA)", "wamp_forms", "ic_ma"),
                               ("VCE (V)", "wamp_forms", "vce"),
                               ("supply current of the form (mA)", "wamp_forms", "icc_ma"),
                               ("Gmax at 140 GHz (dB)", "wamp_forms", "gmax_db"),
                               ("one unit's area +10% (%)", "wamp_forms", "area_up_pct"),
                               ("one unit's area -10% (%)", "wamp_forms", "area_down_pct"),
                               ("vcc +5% (%)", "wamp_forms", "vdd_up_pct"),
                               ("vcc -5% (%)", "wamp_forms", "vdd_down_pct"),
                               ("loop phase margin (deg)", "wamp_forms", "pm_deg"),
                               ("peak tap current in the ramp (mA)", "wamp_forms_startup", "peak_ma"),
                               ("settling from the ramp's start (us)", "wamp_forms_startup", "settle_us")):
        rows.append(_row([label, *[runs.get(bench, corner, f"{form}_{name}") for form in ("a", "b")
                                   for corner in CORNERS]]))
    rows[5:5] = closed_form_rows(runs)
    return _table(header, rows)


def out_amp_table(runs):
    header = ["figure", *CORNERS, "run"]
    rows = []
    for label, bench, name in (("gain at 140 GHz (dB)", "out_amp_sp", "gain_db"),
                               ("S21 at 105 GHz (dB)", "out_amp_sp", "s21_105_db"),
                               ("worst S11, 135 to 145 GHz (dB)", "out_amp_sp", "s11_worst_db"),
                               ("worst S22, 135 to 145 GHz (dB)", "out_amp_sp", "s22_worst_db"),
                               ("3 dB bandwidth (GHz)", "out_amp_sp", "bw3db_ghz"),
                               ("least mu, 1 to 300 GHz", "out_amp_sp", "mu_min"),
                               ("supply current (mA)", "out_amp_op", "icc_ma")):
        rows.append(_row([label, *[runs.get(bench, corner, name) for corner in CORNERS], bench]))
    return _table(header, rows)


def main(arguments):
    root = Path(arguments[0] if arguments else "build/signoff")
    output = Path(arguments[1] if len(arguments) > 1 else "doc/wamp_tables.rst")
    count = inputs.count("count", arguments[2], ReportError, least=2) if len(arguments) > 2 else 40
    runs = Runs(root)
    parts = [".. generated by runtap.benches.report from signoff sim's runs; edit that, not this file", "",
             "Feedback forms", "--------------", "", forms_table(runs),
             "Output amplifier", "----------------", "", out_amp_table(runs),
             "Filter", "------", "", filter_table(runs),
             "Supply rail", "-----------", "", rail_table(runs),
             "Trim pins", "---------", "", trim_pins.table(runs),
             "Planned parasitics", "------------------", "", parasitic_table(runs),
             "Weighting amplifiers", "--------------------", "", amplifier_table(runs),
             "Area of one unit", "----------------", "", area_table(runs)]
    summaries = {corner: mc_summary(runs, count, corner) for corner in CORNERS}
    parts += ["Monte Carlo", "-----------", "",
              _table(["corner", "samples", "at 30 dB or more", "at 32 dB or more", "worst (dB)", "median (dB)", "run"],
                     [_row([corner, item["count"], item["held"], item["target"], item["worst"], item["median"],
                            MONTE_CARLO[corner]])
                      for corner, item in summaries.items()]),
              "Weight spread", "-------------", "", weight_spread_table(runs, count),
              "Share of the null's spread", "--------------------------", "", share_table(runs, count)]
    files.write_text(output, "\n".join(parts))


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.report")
    main(sys.argv[1:])
