import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "runtap"
# lowest first; a module may import its own role and the roles below it
ROLES = ("kit", "models", "checks", "cells", "analysis", "benches")


def modules():
    found = {}
    for path in sorted(PACKAGE.rglob("*.py")):
        parts = path.relative_to(PACKAGE.parent).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    return found


def imports(path, known):
    names = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names if alias.name.startswith("runtap")}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.startswith("runtap"):
            for alias in node.names:
                child = f"{node.module}.{alias.name}"
                names.add(child if child in known else node.module)
    return names


def role(module):
    parts = module.split(".")
    if len(parts) < 2 or parts[1] == "design":
        # the design's parameters import nothing and are read by every role
        return -1
    return ROLES.index(parts[1])


def graph():
    known = modules()
    return {module: imports(path, known) for module, path in known.items()}


def cycle(edges):
    state = {}

    def visit(node, trail):
        state[node] = "open"
        for child in sorted(edges.get(node, ())):
            if state.get(child) == "open":
                return trail + [node, child]
            if child not in state:
                found = visit(child, trail + [node])
                if found:
                    return found
        state[node] = "closed"
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node, [])
            if found:
                return found
    return None


def test_every_module_has_a_role():
    for module in graph():
        if module != "runtap":
            role(module)


def test_no_module_imports_a_higher_role():
    upward = [(module, name) for module, names in graph().items() for name in names
              if module != "runtap" and role(name) > role(module)]
    assert upward == []


def test_no_import_circle():
    assert cycle(graph()) is None


def test_design_imports_nothing_of_runtap():
    assert graph()["runtap.design"] == set()


@pytest.mark.parametrize("edges, expected", [
    ({"a": {"b"}, "b": {"c"}, "c": set()}, None),
    ({"a": {"b"}, "b": {"a"}}, ["a", "b", "a"]),
    ({"b": {"a"}, "a": {"b"}}, ["a", "b", "a"]),
])
def test_cycle_finder(edges, expected):
    assert cycle(edges) == expected


def test_unknown_role_fails():
    with pytest.raises(ValueError):
        role("runtap.sizing.study")
