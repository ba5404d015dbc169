# ==============================================================================
# test_imports.py  import cycles among the modules of gradetank
# ==============================================================================

import ast
from pathlib import Path

import pytest

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"


# ------------------------------------------------------------------------------
# Import graph
# ------------------------------------------------------------------------------

def module_names(folder):
    folder = Path(folder)
    names = {}
    for path in sorted(folder.rglob("*.py")):
        parts = [folder.name, *path.relative_to(folder).with_suffix("").parts]
        if parts[-1] == "__init__":
            parts.pop()
        names[".".join(parts)] = path
    if not names:
        raise FileNotFoundError(f"{folder}: no Python modules")
    return names


def targets(node, module, is_package, modules):
    if isinstance(node, ast.Import):
        return [alias.name for alias in node.names if alias.name in modules]
    base = node.module or ""
    if node.level:
        package = module.split(".")
        package = package[:len(package) - node.level + (1 if is_package else 0)]
        base = ".".join(package + ([base] if base else []))
    found = []
    for alias in node.names:
        if f"{base}.{alias.name}" in modules:
            found.append(f"{base}.{alias.name}")
        elif base in modules:
            found.append(base)
    return found


def import_graph(folder):
    """Modules of the package in folder, each with the modules it imports anywhere in its body."""
    modules = module_names(folder)
    graph = {}
    for module, path in modules.items():
        tree = ast.parse(path.read_text(), filename=str(path))
        is_package = path.name == "__init__.py"
        graph[module] = {target for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
                         for target in targets(node, module, is_package, modules)}
    return graph


def reachable(graph, start):
    seen, pending = set(), [start]
    while pending:
        for following in graph[pending.pop()]:
            if following not in seen:
                seen.add(following)
                pending.append(following)
    return seen


def cycles(graph):
    reach = {module: reachable(graph, module) for module in graph}
    return sorted({tuple(sorted(other for other in reach[module] if module in reach[other]))
                   for module in graph if module in reach[module]})


# ------------------------------------------------------------------------------
# Tests
# ------------------------------------------------------------------------------

def test_gradetank_has_no_import_cycle():
    graph = import_graph(ROOT / "gradetank")
    assert "gradetank.cli" in graph and "gradetank.tables" in graph["gradetank.spiral"]
    assert cycles(graph) == []


# the model imports its report inside a function, the report the model at the top
def test_cycle_case_is_flagged():
    assert cycles(import_graph(CASES / "import_cycle")) == [("import_cycle.model", "import_cycle.report")]


def test_garbled_module_fails():
    with pytest.raises(SyntaxError):
        import_graph(CASES / "import_garbled")


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "none")
