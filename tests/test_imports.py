import ast
from pathlib import Path

import lutrim

PACKAGE = Path(lutrim.__file__).parent
ANSWER = "lutrim.reference"
# python -m lutrim runs the command line too
ALLOWED = {"lutrim.targets", "lutrim.cli", "lutrim.__main__"}
FITTING = {"lutrim.bank", "lutrim.score", "lutrim.bench", "lutrim.cards", "lutrim.ngspice",
           "lutrim.figures", "lutrim.screen", "lutrim.surrogate", "lutrim.fit", "lutrim.speed"}


def imported(path, name, modules):
    """Every lutrim module named by an import anywhere in the file, or by a string
    as importlib takes it."""
    package = name if path.name == "__init__.py" else name.rpartition(".")[0]
    found = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            found |= {alias.name for alias in node.names}
        elif isinstance(node, ast.ImportFrom):
            base = node.module or ""
            if node.level:
                parts = package.split(".")
                base = ".".join(parts[:len(parts) - node.level + 1] + ([base] if base else []))
            found.add(base)
            found |= {f"{base}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.Constant) and isinstance(node.value, str):
            found.add(node.value)
    return found & set(modules)


def import_graph(folder):
    modules = {}
    for path in folder.rglob("*.py"):
        parts = path.relative_to(folder.parent).with_suffix("").parts
        modules[".".join(parts[:-1] if parts[-1] == "__init__" else parts)] = path
    return {name: imported(path, name, modules) for name, path in modules.items()}


def readers(graph):
    found = set()
    for start in graph:
        seen, todo = set(), [start]
        while todo:
            for target in graph[todo.pop()] - seen:
                seen.add(target)
                todo.append(target)
        if ANSWER in seen and start != ANSWER:
            found.add(start)
    return found


def test_only_targets_and_command_line_reach_reference():
    graph = import_graph(PACKAGE)
    assert FITTING <= set(graph)
    found = readers(graph)
    assert "lutrim.targets" in found
    assert found <= ALLOWED, f"{sorted(found - ALLOWED)} can read the reference draw"
