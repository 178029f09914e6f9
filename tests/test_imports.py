from __future__ import annotations

import ast
from pathlib import Path
from typing import Mapping

import pytest

ROOT = Path(__file__).resolve().parents[1]


def module_names(root: Path, package: str) -> dict[str, Path]:
    """Every module of the package under root, by dotted name; a package is its __init__.py."""
    found: dict[str, Path] = {}
    for path in sorted((root / package).rglob("*.py")):
        parts = path.relative_to(root).with_suffix("").parts
        if parts[-1] == "__init__":
            parts = parts[:-1]
        found[".".join(parts)] = path
    if not found:
        raise ValueError(f"no module of {package} under {root}")
    return found


def resolved(imported: str, name: str | None, known: Mapping[str, Path]) -> str | None:
    """The package module that an import reaches; `from package import module` reaches the module."""
    if name is not None and f"{imported}.{name}" in known:
        return f"{imported}.{name}"
    while imported and imported not in known:
        imported = imported.rpartition(".")[0]
    return imported or None


def import_graph(root: Path, package: str) -> dict[str, set[str]]:
    """Modules of the package that each module imports, at the top or inside a function."""
    known = module_names(root, package)
    graph: dict[str, set[str]] = {}
    for module, path in known.items():
        here = module if path.name == "__init__.py" else module.rpartition(".")[0]
        targets: set[str | None] = set()
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.Import):
                targets |= {resolved(alias.name, None, known) for alias in node.names}
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    anchor = here.split(".")[: len(here.split(".")) - node.level + 1]
                    base = ".".join([*anchor, *([base] if base else [])])
                targets |= {resolved(base, alias.name, known) for alias in node.names}
        graph[module] = {target for target in targets if target is not None}
    return graph


def find_cycle(graph: Mapping[str, set[str]]) -> list[str] | None:
    """One import cycle, first module repeated at the end, or None."""
    state: dict[str, str] = {}
    trail: list[str] = []

    def visit(module: str) -> list[str] | None:
        state[module] = "open"
        trail.append(module)
        for target in sorted(graph.get(module, set())):
            if state.get(target) == "open":
                return trail[trail.index(target):] + [target]
            if target not in state:
                cycle = visit(target)
                if cycle is not None:
                    return cycle
        trail.pop()
        state[module] = "done"
        return None

    for module in sorted(graph):
        if module not in state:
            cycle = visit(module)
            if cycle is not None:
                return cycle
    return None


def private_imports(root: Path, package: str) -> list[str]:
    """Underscored names that one module of the package takes from another."""
    known = module_names(root, package)
    found: list[str] = []
    for module, path in known.items():
        for node in ast.walk(ast.parse(path.read_text(), str(path))):
            if isinstance(node, ast.ImportFrom) and node.module in known and node.module != module:
                found += [f"{module} takes {alias.name} from {node.module}" for alias in node.names
                          if alias.name.startswith("_")]
    return found


def write_package(root: Path, modules: Mapping[str, str]) -> None:
    for name, text in modules.items():
        path = root / (name.replace(".", "/") + ".py")
        path.parent.mkdir(parents=True, exist_ok=True)
        path.write_text(text)


# the package

def test_package_has_no_import_cycle() -> None:
    graph = import_graph(ROOT, "eritile")
    assert {"eritile.cli", "eritile.build", "eritile.catalogue", "eritile.characterise", "eritile.extraction",
            "eritile.wiring_tables", "eritile.checks.guard_rings"} <= set(graph)
    assert "eritile.characterise" in graph["eritile.cli"]
    cycle = find_cycle(graph)
    assert cycle is None, "import cycle: " + " -> ".join(cycle or [])


def test_nothing_imports_the_command_line() -> None:
    graph = import_graph(ROOT, "eritile")
    assert [module for module, targets in graph.items() if "eritile.cli" in targets] == ["eritile.__main__"]


def test_package_takes_no_private_name() -> None:
    assert private_imports(ROOT, "eritile") == []


# the cycle finder

def test_cycle_found() -> None:
    cycle = find_cycle({"a": {"b"}, "b": {"c"}, "c": {"a"}, "d": {"a"}})
    assert cycle is not None
    assert cycle[0] == cycle[-1]
    assert sorted(cycle[:-1]) == ["a", "b", "c"]


def test_self_import_is_a_cycle() -> None:
    assert find_cycle({"a": {"b"}, "b": {"b"}}) == ["b", "b"]


# d is reached twice, along both sides of the diamond, without a cycle
@pytest.mark.parametrize("graph", [
    {"a": {"b", "c"}, "b": {"d"}, "c": {"d"}, "d": set()},
    {"d": set(), "c": {"d"}, "b": {"d"}, "a": {"c", "b"}},
])
def test_diamond_is_no_cycle(graph: Mapping[str, set[str]]) -> None:
    assert find_cycle(graph) is None


def test_target_outside_the_graph() -> None:
    assert find_cycle({"a": {"outside"}}) is None


def test_empty_graph() -> None:
    assert find_cycle({}) is None


# collecting imports

def test_imports_inside_functions_count(tmp_path: Path) -> None:
    write_package(tmp_path, {
        "pkg.__init__": "",
        "pkg.first": "from pkg import second\n",
        "pkg.second": "def late() -> None:\n    import pkg.first\n",
    })
    graph = import_graph(tmp_path, "pkg")
    assert graph == {"pkg": set(), "pkg.first": {"pkg.second"}, "pkg.second": {"pkg.first"}}
    assert find_cycle(graph) == ["pkg.first", "pkg.second", "pkg.first"]


def test_import_targets_resolved(tmp_path: Path) -> None:
    write_package(tmp_path, {
        "pkg.__init__": "VALUE = 1\n",
        "pkg.inner.__init__": "",
        "pkg.inner.leaf": "from .. import top\nfrom . import sibling\n",
        "pkg.inner.sibling": "import pkg.inner\n",
        "pkg.top": "import math\nfrom pkg import VALUE\nfrom pkg.inner.leaf import name\n"
                   "from pkg.inner import sibling\n",
    })
    graph = import_graph(tmp_path, "pkg")
    assert graph["pkg.top"] == {"pkg", "pkg.inner.leaf", "pkg.inner.sibling"}
    assert graph["pkg.inner.leaf"] == {"pkg.top", "pkg.inner.sibling"}
    assert graph["pkg.inner.sibling"] == {"pkg.inner"}


def test_private_import_found(tmp_path: Path) -> None:
    write_package(tmp_path, {
        "pkg.__init__": "",
        "pkg.first": "def _hidden() -> None:\n    pass\n",
        "pkg.second": "def late() -> None:\n    from pkg.first import _hidden\n",
    })
    assert private_imports(tmp_path, "pkg") == ["pkg.second takes _hidden from pkg.first"]


def test_garbled_module_fails(tmp_path: Path) -> None:
    write_package(tmp_path, {"pkg.__init__": "", "pkg.broken": "from pkg import\n"})
    with pytest.raises(SyntaxError):
        import_graph(tmp_path, "pkg")


def test_missing_package_fails(tmp_path: Path) -> None:
    with pytest.raises(ValueError, match="no module of pkg"):
        import_graph(tmp_path, "pkg")
