import re

SUFFIXES = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def spice_number(text):
    match = re.fullmatch(r"([-+]?[\d.]+(?:e[-+]?\d+)?)(meg|[tgkmunpf])?(?:hz)?", text.lower())
    assert match, f"unparsed number {text!r}"
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def swept_points(deck, vector):
    """the frequency of every index of vector read after each 'sp lin' line, as ngspice places the
    points: the first at the start, the last at the stop and the others evenly between"""
    readings = []
    sweep = None
    for line in deck.splitlines():
        fields = line.split()
        if fields[:2] == ["sp", "lin"]:
            assert len(fields) == 6, f"unparsed sweep {line!r}"
            count, start, stop = int(fields[2]), spice_number(fields[3]), spice_number(fields[4])
            sweep = [start + index * (stop - start) / (count - 1) for index in range(count)]
        for index in re.findall(rf"{vector}\[(\d+)\]", line):
            assert sweep is not None, f"{line!r} reads {vector} before any sweep"
            assert int(index) < len(sweep), f"{line!r} reads past the sweep's {len(sweep)} points"
            readings.append(sweep[int(index)])
    return readings
