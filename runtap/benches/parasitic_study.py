import dataclasses
import os
import sys
from pathlib import Path

from runtap import design
from runtap.benches import decks, figures, weights
from runtap.cells import chain
from runtap.kit import inputs
from runtap.models import spice

KINDS = ("stacks", "buses", "bypass_leads", "lines")
TITLES = {"none": "none", "stacks": "via stacks", "buses": "unit buses", "bypass_leads": "bypass leads",
          "lines": "floor-plan lines", "all": "all"}
FIGURES = ("rejection_db", "gain_db", "peak_ghz", "s11_worst_db")


class StudyError(RuntimeError):
    pass


def variants():
    """no parasitic, each kind alone, then all of them"""
    table = {"none": design.NONE}
    for kind in KINDS:
        table[kind] = dataclasses.replace(design.NONE, **{kind: True})
    table["all"] = design.PARASITICS
    return table


def deck(parameters, header, plan, rterm):
    """the sp bench of the filter on the corner's header, with the cells written for this plan"""
    title, rest = decks.chain_sp(parameters).split("\n", 1)
    return "\n".join([title, header, weights.filter_cells(parameters, rterm, plan), rest])


def measure(folder):
    """the sp bench's figures, each the worse of the runs with the supply lead and without it"""
    folder = Path(folder)
    runs = {variant: {**figures.filter_figures(folder / f"s_{variant}.txt", folder / f"s_{variant}_low.txt"),
                      **figures.band_figures(folder / f"s_{variant}.txt")} for variant in ("lead", "bare")}
    return {**figures.worse(runs), **figures.worse(runs, figures.BAND_WORSE)}


def run(parameters, name, plan, header, rterm, folder):
    folder = Path(folder) / name
    folder.mkdir(parents=True, exist_ok=True)
    path = folder / "sp.sp"
    path.write_text(deck(parameters, header, plan, rterm))
    spice.kit_init(folder)
    spice.run(path, folder, [], timeout_s=1200)
    return measure(folder)


def environment(name):
    value = os.environ.get(name)
    if not value:
        raise StudyError(f"{name} is not set; the study runs as signoff's command bench")
    return value


def main():
    """one corner of signoff's command bench: the filter with each variant of the plan, one after
    another; the termination is the cell that signoff supplies"""
    folder = Path(environment("SIGNOFF_DIR"))
    header = Path(environment("SIGNOFF_HEADER")).read_text()
    rterm = Path(environment("SIGNOFF_NETLIST")).read_text()
    chain.combiner()
    for name, plan in variants().items():
        measured = run(design.WEIGHTING, name, plan, header, rterm, folder)
        figures.show({f"{figure}_{name}": measured[figure] for figure in FIGURES})


if __name__ == "__main__":
    inputs.one_line_errors("runtap.benches.parasitic_study")
    if len(sys.argv) > 1:
        raise SystemExit("usage: python3 -m runtap.benches.parasitic_study, as signoff's command bench")
    main()
