import ast
from pathlib import Path

PACKAGE = Path(__file__).resolve().parent.parent / "ibazo"


def imported(path):
    """Modules of the package that one file imports, wherever the import stands."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            found |= {alias.name.split(".")[1] for alias in node.names if alias.name.startswith("ibazo.")}
        elif isinstance(node, ast.ImportFrom):
            if node.level == 0 and node.module == "ibazo" or node.level == 1 and node.module is None:
                found |= {alias.name for alias in node.names}
            elif node.level == 0 and node.module and node.module.startswith("ibazo."):
                found.add(node.module.split(".")[1])
            elif node.level == 1:
                found.add(node.module.split(".")[0])
    return found


def graph():
    modules = {path.stem: path for path in PACKAGE.glob("*.py")}
    return {name: imported(path) & set(modules) for name, path in modules.items()}


def cycle(edges):
    """One cycle of the graph as a list of modules, or None."""
    state = {}

    def visit(name, path):
        state[name] = "open"
        for other in sorted(edges[name]):
            if state.get(other) == "open":
                return path[path.index(other) :] + [other]
            if other not in state:
                found = visit(other, path + [other])
                if found:
                    return found
        state[name] = "done"
        return None

    for name in sorted(edges):
        if name not in state:
            found = visit(name, [name])
            if found:
                return found
    return None


def test_no_module_imports_one_that_imports_it_back():
    found = cycle(graph())
    assert found is None, "import cycle: " + " -> ".join(found)


def test_cycle_finder_finds_a_cycle():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"a": {"b"}, "b": set()}) is None


def test_readers_of_the_run_sit_below_card_and_datasheet():
    edges = graph()
    assert "signoff_run" in edges["card"] and "datasheet" not in edges["card"]
    assert {"card", "signoff_run"} <= edges["datasheet"]
    assert not edges["signoff_run"] & {"card", "datasheet"}
