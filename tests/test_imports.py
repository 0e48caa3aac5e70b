"""The import structure of retap/ (issue 37): no circle between modules, and no layer importing
a higher one. The layers, lowest first: errors and util; kits; loop, spec and runcfg (equations,
the table, run descriptions); cells; layout; signoff; benches; study; the command line. Every
import counts, those inside functions too. Planted cases on package trees written for the
test (an upward import, a circle of two, a circle through a function-level import) must each
be caught."""
from __future__ import annotations

import ast
from pathlib import Path

import pytest

RETAP = Path(__file__).resolve().parents[1] / "retap"
LAYERS = (("errors", "util"), ("kits",), ("loop", "spec", "runcfg"), ("cells",), ("layout",), ("signoff",),
          ("benches",), ("study",), ("cli", "__main__", "retap"))


def _module(path: Path, root: Path) -> str:
    parts = list(path.relative_to(root.parent).with_suffix("").parts)
    return ".".join(parts[:-1] if parts[-1] == "__init__" else parts)


def import_graph(root: Path) -> dict[str, set[str]]:
    """{module: the package's modules it imports}, every import statement (function-level too)."""
    mods = {_module(p, root): p for p in root.rglob("*.py")}
    top = root.name
    out: dict[str, set[str]] = {}
    for m, p in mods.items():
        pkg = m if p.name == "__init__.py" else m.rpartition(".")[0]
        got = set()
        for node in ast.walk(ast.parse(p.read_text(), str(p))):
            if isinstance(node, ast.Import):
                names = [a.name for a in node.names]
            elif isinstance(node, ast.ImportFrom):
                base = node.module or ""
                if node.level:
                    up = pkg.split(".")[:len(pkg.split(".")) - node.level + 1]
                    base = ".".join(up + ([node.module] if node.module else []))
                names = [f"{base}.{a.name}" if f"{base}.{a.name}" in mods else base for a in node.names]
            else:
                continue
            got |= {n for n in names if n == top or n.startswith(top + ".")}
        out[m] = {n if n in mods else n.rpartition(".")[0] for n in got} - {m}
    return out


def circles(graph: dict[str, set[str]]) -> list[list[str]]:
    """The strongly connected groups of more than one module (Tarjan), each sorted."""
    index, low, stack, on, out, n = {}, {}, [], set(), [], [0]

    def visit(v):
        index[v] = low[v] = n[0]
        n[0] += 1
        stack.append(v)
        on.add(v)
        for w in sorted(graph.get(v, ())):
            if w not in index:
                visit(w)
                low[v] = min(low[v], low[w])
            elif w in on:
                low[v] = min(low[v], index[w])
        if low[v] == index[v]:
            comp = []
            while True:
                w = stack.pop()
                on.discard(w)
                comp.append(w)
                if w == v:
                    break
            if len(comp) > 1:
                out.append(sorted(comp))
    for v in sorted(graph):
        if v not in index:
            visit(v)
    return out


def layer_of(module: str, layers=LAYERS) -> int:
    parts = module.split(".")
    name = parts[1] if len(parts) > 1 else parts[0]
    for k, group in enumerate(layers):
        if name in group:
            return k
    raise AssertionError(f"{module}: in no layer of {layers}")


def upward(graph: dict[str, set[str]], layers=LAYERS) -> list[str]:
    return sorted(f"{a} -> {b}" for a, bs in graph.items() for b in bs if layer_of(b, layers) > layer_of(a, layers))


def test_retap_has_no_import_circle_and_no_upward_import():
    g = import_graph(RETAP)
    assert len(g) > 50 and "retap.spec.gate" in g and "retap.spec.levels" in g["retap.spec.gate"]
    assert circles(g) == []
    assert upward(g) == []


def _tree(tmp_path: Path, files: dict) -> Path:
    root = tmp_path / "retap"
    for rel, text in {"__init__.py": "", **files}.items():
        p = root / rel
        p.parent.mkdir(parents=True, exist_ok=True)
        p.write_text(text)
    return root


@pytest.mark.parametrize("files,want_circle,want_up", [
    # a cell importing a bench: upward (the sizing loops lived in cells/)
    ({"cells/__init__.py": "", "cells/x.py": "from retap.benches import runner\n",
      "benches/__init__.py": "", "benches/runner.py": "import retap.kits\n", "kits/__init__.py": ""},
     [], ["retap.cells.x -> retap.benches.runner"]),
    # two spec modules importing each other, one inside a function: a circle, nothing upward
    ({"spec/__init__.py": "", "spec/check.py": "def f():\n    from retap.spec.gate import g\n",
      "spec/gate.py": "from retap.spec import check\n"},
     [["retap.spec.check", "retap.spec.gate"]], []),
    # a relative import closing a circle through three modules of layout/
    ({"layout/__init__.py": "", "layout/a.py": "from . import b\n", "layout/b.py": "from .c import x\n",
      "layout/c.py": "def x():\n    from retap.layout import a\n"},
     [["retap.layout.a", "retap.layout.b", "retap.layout.c"]], []),
    # the clean case: downward only
    ({"benches/__init__.py": "", "benches/x.py": "from retap.cells import y\n", "cells/__init__.py": "",
      "cells/y.py": "from retap.errors import E\n", "errors.py": "class E(Exception):\n    pass\n"}, [], []),
])
def test_planted_circles_and_upward_imports_are_caught(tmp_path, files, want_circle, want_up):
    g = import_graph(_tree(tmp_path, files))
    assert circles(g) == want_circle
    assert upward(g) == want_up


def test_a_package_in_no_layer_is_refused():
    with pytest.raises(AssertionError, match="in no layer"):
        layer_of("retap.newpkg.x")
