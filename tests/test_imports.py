import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("benches", "model", "training", "channel", "sim")
# benches that must import one way and at the top, so that a circle can't hide in a function
ONE_WAY = ("benches/lane.py", "benches/model_bench.py", "benches/peak_run.py", "benches/corner_model.py",
           "benches/compare.py", "benches/pulse_split.py")


def module_of(package, name):
    path = ROOT / package / f"{name.replace('.', '/')}.py"
    return f"{package}/{name}" if path.is_file() else None


def imported(tree):
    """(node, module) of every import of a project module in tree: plain names are the benches' own modules."""
    for node in ast.walk(tree):
        if isinstance(node, ast.Import):
            for alias in node.names:
                found = module_of("benches", alias.name)
                if found:
                    yield node, found
        elif isinstance(node, ast.ImportFrom) and node.module and not node.level:
            head, _, rest = node.module.partition(".")
            if head not in PACKAGES:
                found = module_of("benches", node.module)
                if found:
                    yield node, found
                continue
            if rest:
                found = module_of(head, rest)
                if found:
                    yield node, found
                continue
            for alias in node.names:
                found = module_of(head, alias.name)
                if found:
                    yield node, found


def graph():
    edges = {}
    for package in PACKAGES:
        for path in sorted((ROOT / package).glob("*.py")):
            name = f"{package}/{path.stem}"
            edges[name] = {found for _, found in imported(ast.parse(path.read_text()))} - {name}
    return edges


def cycle(edges):
    """One cycle of the graph as a list of modules, or None."""
    state, trail = {}, []

    def visit(node):
        state[node] = "open"
        trail.append(node)
        for target in sorted(edges.get(node, ())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                found = visit(target)
                if found:
                    return found
        state[node] = "done"
        trail.pop()
        return None

    for node in sorted(edges):
        if node not in state:
            found = visit(node)
            if found:
                return found
    return None


def test_cycle_finds_a_circle_and_passes_a_chain():
    assert cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert cycle({"x": set(), "a": {"b"}, "b": {"a"}}) == ["a", "b", "a"]


def test_imports_find_plain_and_package_forms():
    tree = ast.parse("from sim import spice\nfrom model import eye, loop\nfrom sim import measure\n"
                     "def later():\n    import vco\nfrom model.logic import Logic\nimport numpy\n")
    assert {found for _, found in imported(tree)} == {"sim/spice", "model/eye", "model/loop", "sim/measure",
                                                      "benches/vco", "model/logic"}


def test_project_imports_run_one_way():
    edges = graph()
    assert "benches/lane" in edges and "model/characterise" in edges
    assert cycle(edges) is None


def test_the_lane_does_not_import_the_model_bench():
    edges = graph()
    assert "benches/model_bench" not in edges["benches/lane"]
    assert "benches/lane" not in edges["benches/peak_run"]


@pytest.mark.parametrize("name", ONE_WAY)
def test_benches_import_at_the_top(name):
    tree = ast.parse((ROOT / name).read_text())
    top = {id(node) for node in tree.body}
    inside = [f"line {node.lineno}" for node, _ in imported(tree) if id(node) not in top]
    assert not inside, f"{name} imports project modules inside functions at {', '.join(inside)}"


def test_sim_lies_below_the_benches_model_and_channel():
    edges = graph()
    assert "sim/spice" in edges and "sim/measure" in edges
    for name in ("sim/spice", "sim/measure"):
        assert not {found for found in edges[name] if not found.startswith("sim/")}, name
    assert "sim/spice" in edges["model/characterise"] and "sim/measure" in edges["model/eye"]


def test_a_module_of_sim_that_imports_a_bench_is_found(tmp_path):
    tree = ast.parse("from sim import spice\nimport lane\n")
    assert "benches/lane" in {found for _, found in imported(tree)}
