"""Import direction tests."""

import ast
from pathlib import Path

REPOSITORY = Path(__file__).resolve().parent.parent
PACKAGES = ("measure", "tester", "design")


def module_name(path):
    """Return the dotted name of one source file."""
    parts = path.relative_to(REPOSITORY).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def project_imports(path, modules):
    """Return the project modules that one file imports anywhere, inside functions too."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        # Take both import forms
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module:
            names = [node.module] + [f"{node.module}.{alias.name}" for alias in node.names]
        else:
            continue
        found |= {name for name in names if name in modules}
    return found - {module_name(path)}


def import_graph():
    """Return each module of the packages with the project modules it imports."""
    paths = [path for package in PACKAGES for path in sorted((REPOSITORY / package).glob("*.py"))]
    modules = {module_name(path) for path in paths}
    return {module_name(path): project_imports(path, modules) for path in paths}


def test_no_import_circle():
    print(f"checking that no two modules of {', '.join(PACKAGES)} import each other, directly or round a longer circle")
    graph = import_graph()
    circles = []
    for start in graph:
        # Walk every path from start, looking for start again
        stack = [(start, [start])]
        while stack:
            module, path = stack.pop()
            for imported in graph.get(module, ()):
                if imported == start:
                    circles.append(path + [start])
                elif imported not in path and imported.split(".")[0] in PACKAGES:
                    stack.append((imported, path + [imported]))
    print(circles or "no circles")
    assert not circles


def test_reading_maths_in_one_module():
    print("checking that the detector and the procedure take the reading maths from measure.reading, which imports neither")
    graph = import_graph()
    assert "measure.reading" in graph["measure.detector"] and "measure.reading" in graph["tester.procedure"]
    assert "measure.detector" not in graph["tester.procedure"]
    assert graph["measure.reading"] <= {"measure.report"}
