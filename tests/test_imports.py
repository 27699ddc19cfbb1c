"""Imports run one way (architecture 5; issue 22 item 4): the point and the kit helpers at the
bottom (measure/, with study/kitsim.py and study/kitcard.py), the studies above them (study/),
the sizing above the studies (design/); the benches' post scripts (measure/) import only the
bottom. Every import is read from the source with ast, those inside functions too."""
import ast
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
PACKAGES = ("measure", "study", "design")
BOTTOM = {"study.kitsim", "study.kitcard"}   # kit helpers kept in study/; measure/ is all bottom
LEVEL_NAMES = ("the bottom", "the studies", "the sizing")


def level(module):
    """0 for the bottom, 1 for a study, 2 for the sizing."""
    package = module.split(".")[0]
    if package == "measure" or module in BOTTOM:
        return 0
    return {"study": 1, "design": 2}[package]


def project_modules(root=ROOT):
    """{'package.module': path} of every Python module of the three packages."""
    return {f"{p}.{f.stem}": f for p in PACKAGES for f in sorted((root / p).glob("*.py"))
            if f.stem != "__init__"}


def imports_of(path, known):
    """The project modules that the file at `path` imports, anywhere in it. Fails on a project
    package or module that is not in `known` (a misspelt or removed module)."""
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [a.name for a in node.names]
        elif isinstance(node, ast.ImportFrom) and node.module and node.level == 0:
            if node.module in PACKAGES:
                names = [f"{node.module}.{a.name}" for a in node.names]
            else:
                names = [node.module]
        else:
            continue
        for name in names:
            if name.split(".")[0] not in PACKAGES:
                continue
            mod = ".".join(name.split(".")[:2])
            if mod not in known:
                raise LookupError(f"{path.name} imports {name}, which is no project module")
            found.add(mod)
    return found


def graph(root=ROOT):
    known = project_modules(root)
    return {m: imports_of(f, known) for m, f in known.items()}


def upward(g):
    """[(module, imported)] where a module imports one above its level."""
    return sorted((m, i) for m, deps in g.items() for i in deps if level(i) > level(m))


def cycles(g):
    """The modules that lie on an import cycle (a module importing itself through others)."""
    def reach(start):
        seen, todo = set(), list(g[start])
        while todo:
            m = todo.pop()
            if m not in seen:
                seen.add(m)
                todo.extend(g.get(m, ()))
        return seen
    return sorted(m for m in g if m in reach(m))


def test_no_module_imports_a_level_above_its_own():
    bad = [f"{m} ({LEVEL_NAMES[level(m)]}) imports {i} ({LEVEL_NAMES[level(i)]})"
           for m, i in upward(graph())]
    assert not bad, "\n".join(bad)


def test_no_import_cycle():
    assert cycles(graph()) == []


def test_post_scripts_import_only_the_bottom():
    g = graph()
    for m in ("measure.decide", "measure.trip", "measure.noise", "measure.vce"):
        assert all(level(i) == 0 for i in g[m]), (m, g[m])


# ---- the reader's own cases: small packages written into the test's folder

def _tree(tmp_path, files):
    for name, text in files.items():
        f = tmp_path / name
        f.parent.mkdir(parents=True, exist_ok=True)
        f.write_text(text)
    for p in PACKAGES:
        (tmp_path / p).mkdir(exist_ok=True)
    return tmp_path


def test_an_upward_import_inside_a_function_is_found(tmp_path):
    root = _tree(tmp_path, {"study/a.py": "def f():\n    from design import b\n",
                            "design/b.py": "", "measure/c.py": ""})
    assert upward(graph(root)) == [("study.a", "design.b")]


def test_a_post_script_importing_a_study_is_found(tmp_path):
    root = _tree(tmp_path, {"measure/c.py": "import study.a as x\n", "study/a.py": ""})
    assert upward(graph(root)) == [("measure.c", "study.a")]


def test_a_cycle_is_found_in_either_order(tmp_path):
    root = _tree(tmp_path, {"study/a.py": "from study import b\n",
                            "study/b.py": "def g():\n    from study.a import x\n"})
    assert cycles(graph(root)) == ["study.a", "study.b"]
    root2 = _tree(tmp_path / "r2", {"study/b.py": "from study import a\n",
                                    "study/a.py": "def g():\n    from study.b import x\n"})
    assert cycles(graph(root2)) == ["study.a", "study.b"]


def test_one_way_imports_pass(tmp_path):
    root = _tree(tmp_path, {"design/s.py": "from study import a\nfrom measure import c\n",
                            "study/a.py": "from study import kitsim\nfrom measure import c\n",
                            "study/kitsim.py": "", "measure/c.py": ""})
    g = graph(root)
    assert upward(g) == [] and cycles(g) == []


def test_an_unknown_project_module_fails(tmp_path):
    root = _tree(tmp_path, {"study/a.py": "from design import nosuch\n"})
    with pytest.raises(LookupError, match="nosuch"):
        graph(root)


def test_a_garbled_file_fails(tmp_path):
    root = _tree(tmp_path, {"study/a.py": "from design import (\n"})
    with pytest.raises(SyntaxError):
        graph(root)
