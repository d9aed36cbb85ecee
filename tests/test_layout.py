import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "tiskew"

# the rows of the package, top first; a module imports only from the rows above its own
ROWS = [("tables",), ("kit",), ("spice",), ("benches",), ("search",), ("arcs",), ("variation",), ("liberty",),
        ("verify",), ("report",), ("characterise", "study", "cli", "__main__")]


def part(module):
    """The package part a dotted module name under tiskew belongs to."""
    return module.split(".")[1] if module.count(".") else ""


def row(name):
    for number, names in enumerate(ROWS):
        if name in names:
            return number
    raise KeyError(name)


def imports(path):
    """The tiskew modules that one file imports, as dotted names."""
    module = "tiskew." + ".".join(path.relative_to(PACKAGE).with_suffix("").parts)
    package = module.rsplit(".", 1)[0] if path.name != "__init__.py" else module.removesuffix(".__init__")
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom):
            if node.level:
                base = package.split(".")
                base = base[:len(base) - node.level + 1]
                target = ".".join(base + ([node.module] if node.module else []))
            else:
                target = node.module or ""
            if target == "tiskew" or target.startswith("tiskew."):
                names = [target] if node.module else []
                names += [f"{target}.{alias.name}" for alias in node.names if not node.module or target == "tiskew"]
                found |= set(names)
        elif isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names if alias.name.startswith("tiskew")}
    return module, {name for name in found if name != "tiskew" and part(name) and not name.endswith("__version__")}


def graph():
    return {module: targets for module, targets in map(imports, sorted(PACKAGE.rglob("*.py")))
            if module != "tiskew.__init__"}


def upward(edges):
    return sorted(f"{module} imports {target}" for module, targets in edges.items() for target in targets
                  if row(part(target)) > row(part(module)))


def mutual(edges):
    return sorted(f"{module} and {target}" for module, targets in edges.items() for target in targets
                  if module in edges.get(target, set()) and module < target)


def test_no_module_imports_one_below_it():
    assert upward(graph()) == []


def test_no_two_modules_import_each_other():
    assert mutual(graph()) == []


@pytest.mark.parametrize("order", [0, 1])
def test_an_import_from_below_and_a_pair_are_found(order):
    edges = {"tiskew.verify.paths": {"tiskew.characterise", "tiskew.search"},
             "tiskew.arcs.delay": {"tiskew.arcs.pulse_width"}, "tiskew.arcs.pulse_width": {"tiskew.arcs.delay"}}
    edges = dict(list(edges.items())[::1 if order == 0 else -1])
    assert upward(edges) == ["tiskew.verify.paths imports tiskew.characterise"]
    assert mutual(edges) == ["tiskew.arcs.delay and tiskew.arcs.pulse_width"]


def test_a_part_without_a_row_fails():
    with pytest.raises(KeyError):
        row("contour")
    for module in graph():
        row(part(module))
