import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).parent.parent / "huesteer"


def imports(path):
    """The huesteer modules that a module imports anywhere, inside functions too."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.ImportFrom) and node.module:
            if node.module == "huesteer":
                found |= {alias.name for alias in node.names if (PACKAGE / f"{alias.name}.py").is_file()}
            elif node.module.startswith("huesteer."):
                found.add(node.module.split(".")[1])
        elif isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("huesteer.")}
    return found - {path.stem}


def cycle(graph):
    """One import circle of the graph as a list of modules, or None."""
    state = {}

    def visit(module, path):
        state[module] = "open"
        for other in sorted(graph.get(module, ())):
            if state.get(other) == "open":
                return path[path.index(other):] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            found = visit(module, [module])
            if found:
                return found
    return None


def test_no_import_circle():
    graph = {path.stem: imports(path) for path in PACKAGE.glob("*.py")}
    assert cycle(graph) is None


@pytest.mark.parametrize("graph, expected", [
    ({"array": {"layout"}, "layout": {"array"}}, ["array", "layout", "array"]),
    ({"size": {"tree"}, "tree": {"schematic"}, "schematic": {"size"}}, ["schematic", "size", "tree", "schematic"]),
    ({"size": {"tree"}, "tree": {"design"}, "design": set()}, None),
])
def test_circles_are_found(graph, expected):
    assert cycle(graph) == expected


def test_imports_inside_functions_count(tmp_path):
    module = tmp_path / "late.py"
    module.write_text("def use():\n    from huesteer import tree\n    from huesteer.size import IBC_UNITS\n")
    assert imports(module) == {"tree", "size"}
