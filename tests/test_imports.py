import ast
from pathlib import Path

import pytest

from conftest import CASES, ROOT

PLANTED = CASES / "imports"


def module_name(folder, path):
    parts = [folder.name, *path.relative_to(folder).with_suffix("").parts]
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def imported(node, name, is_package, modules):
    """The modules of the scanned set that one import statement takes."""
    if isinstance(node, ast.Import):
        return {alias.name for alias in node.names if alias.name in modules}
    if node.level:
        base = name.split(".")
        base = base[:len(base) - node.level + (1 if is_package else 0)]
        target = ".".join(base + ([node.module] if node.module else []))
    else:
        target = node.module
    found = set()
    for alias in node.names:
        if f"{target}.{alias.name}" in modules:
            found.add(f"{target}.{alias.name}")
        elif target in modules:
            found.add(target)
    return found


def import_graph(folder):
    """{module: modules of the same folder it imports}, from every import statement of each
    file, those inside functions and branches included."""
    folder = Path(folder)
    paths = sorted(folder.rglob("*.py"))
    if not paths:
        raise FileNotFoundError(f"{folder}: no Python module")
    modules = {module_name(folder, path): path for path in paths}
    graph = {}
    for name, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        graph[name] = set()
        for node in ast.walk(tree):
            if isinstance(node, (ast.Import, ast.ImportFrom)):
                graph[name] |= imported(node, name, path.name == "__init__.py", modules)
    return graph


def first_cycle(graph):
    """The modules of an import cycle in the order they import each other, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        trail.append(name)
        for other in sorted(graph[name]):
            if state.get(other) == "open":
                return trail[trail.index(other):]
            if other not in state:
                found = visit(other, trail)
                if found:
                    return found
        state[name] = "done"
        trail.pop()
        return None

    for name in sorted(graph):
        if name not in state:
            found = visit(name, [])
            if found:
                return found
    return None


def test_no_two_engine_modules_import_each_other():
    graph = import_graph(ROOT / "haven_sizer")
    assert {"haven_sizer.runner", "haven_sizer.parasitics", "haven_sizer.sizing",
            "haven_sizer.spiral", "haven_sizer.layout.spiral_extract"} <= set(graph)
    assert "haven_sizer.spiral" in graph["haven_sizer.layout.spiral_extract"]
    cycle = first_cycle(graph)
    assert cycle is None, " -> ".join(cycle + cycle[:1])


def test_a_planted_circle_through_a_function_is_found():
    graph = import_graph(PLANTED / "circle")
    assert graph == {"circle.base": set(), "circle.first": {"circle.base", "circle.second"},
                     "circle.second": {"circle.base", "circle.first"}}
    assert first_cycle(graph) == ["circle.first", "circle.second"]
    graph["circle.second"].discard("circle.first")
    assert first_cycle(graph) is None


def test_a_circle_of_three_and_a_module_importing_itself_are_found():
    assert first_cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"c"}}) == ["a", "b", "c"]
    assert first_cycle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert first_cycle({"a": {"a"}}) == ["a"]


def test_a_garbled_or_missing_package_fails(tmp_path):
    with pytest.raises(SyntaxError):
        import_graph(PLANTED / "garbled")
    with pytest.raises(FileNotFoundError, match="no Python module"):
        import_graph(tmp_path)
