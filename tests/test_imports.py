# ------------------------------------------------------------------------------------------------------------
# test_imports.py  Import graph of the package: no circles
# ------------------------------------------------------------------------------------------------------------

from __future__ import annotations

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "src" / "ucharge"


# ------------------------------------------------------------------------------------------------------------
# Graph and circles


def module_name(root: Path, f: Path) -> str:
    parts = (root.name,) + f.relative_to(root).with_suffix("").parts
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(root: Path) -> dict[str, set[str]]:
    """Edges from each module to the package's modules it imports, at module or function level."""
    files = sorted(root.rglob("*.py"))
    if not files:
        raise FileNotFoundError(f"{root}: no Python modules")
    mods = {module_name(root, f): f for f in files}
    graph: dict[str, set[str]] = {m: set() for m in mods}
    for m, f in mods.items():
        package = m if f.name == "__init__.py" else m.rsplit(".", 1)[0]
        for node in ast.walk(ast.parse(f.read_text(), str(f))):
            if isinstance(node, ast.ImportFrom):
                if node.level:
                    base = package.split(".")[: len(package.split(".")) - node.level + 1]
                    target = ".".join(base + ([node.module] if node.module else []))
                else:
                    target = node.module or ""
                names = [target] + [f"{target}.{a.name}" for a in node.names]
            elif isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            else:
                continue
            graph[m].update(n for n in names if n in mods and n != m)
    # a package's __init__ holds only shared names (UchargeError), imported from everywhere
    for m in graph:
        graph[m] -= {p for p in mods if mods[p].name == "__init__.py"}
    return graph


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """Strongly connected components of more than one module, each sorted."""
    index: dict[str, int] = {}
    low: dict[str, int] = {}
    stack: list[str] = []
    on_stack: set[str] = set()
    found: list[list[str]] = []

    def visit(v: str) -> None:
        index[v] = low[v] = len(index)
        stack.append(v)
        on_stack.add(v)
        for w in sorted(graph[v]):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on_stack:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            component = []
            while True:
                w = stack.pop()
                on_stack.discard(w)
                component.append(w)
                if w == v:
                    break
            if len(component) > 1:
                found.append(sorted(component))

    for v in sorted(graph):
        if v not in index:
            visit(v)
    return sorted(found)


# ------------------------------------------------------------------------------------------------------------
# The package


def test_package_has_no_circles():
    graph = import_graph(PACKAGE)
    assert "ucharge.jobs" in graph["ucharge.characterize"]
    assert circles(graph) == []


# ------------------------------------------------------------------------------------------------------------
# The check on made-up packages


def write_package(root: Path, modules: dict[str, str]) -> Path:
    pkg = root / "pkg"
    (pkg / "sub").mkdir(parents=True)
    (pkg / "__init__.py").write_text("class Error(Exception):\n    pass\n")
    (pkg / "sub" / "__init__.py").write_text("")
    for name, text in modules.items():
        (pkg / name).write_text(text)
    return pkg


def test_circle_through_a_function_level_import_is_found(tmp_path):
    pkg = write_package(tmp_path, {
        "a.py": "from . import Error\nfrom .b import g\n",
        "b.py": "def g():\n    from .a import Error\n",
        "c.py": "from .a import Error\n",
    })
    assert circles(import_graph(pkg)) == [["pkg.a", "pkg.b"]]


def test_circle_through_a_subpackage_is_found(tmp_path):
    pkg = write_package(tmp_path, {"top.py": "from .sub import low\n"})
    (pkg / "sub" / "low.py").write_text("from ..top import x\n")
    assert circles(import_graph(pkg)) == [["pkg.sub.low", "pkg.top"]]


def test_imports_downward_only_have_no_circle(tmp_path):
    pkg = write_package(tmp_path, {"a.py": "from .b import g\n", "b.py": "from .c import h\n", "c.py": "import os\n"})
    assert circles(import_graph(pkg)) == []


def test_two_circles_are_listed_in_either_order(tmp_path):
    pkg = write_package(tmp_path, {
        "z.py": "from .y import f\n", "y.py": "from .z import f\n",
        "a.py": "from .b import f\n", "b.py": "from .a import f\n",
    })
    assert circles(import_graph(pkg)) == [["pkg.a", "pkg.b"], ["pkg.y", "pkg.z"]]


def test_missing_package_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        import_graph(tmp_path / "nopackage")


def test_garbled_module_fails(tmp_path):
    pkg = write_package(tmp_path, {"a.py": "from . import (\n"})
    with pytest.raises(SyntaxError):
        import_graph(pkg)
