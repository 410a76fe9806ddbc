import ast
import importlib.metadata
import os
import re
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
PACKAGES = ("bench", "model")
REQUIREMENTS = ROOT / "requirements.txt"
PIN = re.compile(r"([A-Za-z0-9][A-Za-z0-9._-]*)==(\d[\w.+!-]*)")

# layout/plot.py is left out, since it runs in $PYTHON_EXE, a Python with the klayout module
VENV_SOURCES = ("bench", "model", "tests", "doc")

# each module imported first in an interpreter that holds no other project module
FRESH_IMPORTS = """
import importlib
import sys
import traceback

failed = []
for name in sys.argv[1:]:
    for loaded in [m for m in sys.modules if m.split(".")[0] in ("bench", "model")]:
        del sys.modules[loaded]
    try:
        importlib.import_module(name)
    except BaseException:
        failed.append(f"{name}: {traceback.format_exc().splitlines()[-1]}")
print("\\n".join(failed))
sys.exit(1 if failed else 0)
"""


def modules():
    return sorted(f"{package}.{path.stem}" for package in PACKAGES
                  for path in (ROOT / package).glob("*.py") if path.stem != "__init__")


def project_imports(name):
    """Project modules that a module imports anywhere in its text, lazy imports included."""
    path = ROOT / name.split(".")[0] / f"{name.split('.')[1]}.py"
    found = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom):
            if node.level:
                raise AssertionError(f"{name}: relative import at line {node.lineno}")
            names = ([f"{node.module}.{alias.name}" for alias in node.names]
                     if node.module in PACKAGES else [node.module])
        else:
            continue
        for imported in names:
            parts = imported.split(".")
            if parts[0] in PACKAGES and len(parts) > 1:
                found.add(".".join(parts[:2]))
    return found


def import_graph():
    return {name: project_imports(name) for name in modules()}


def find_circle(graph):
    """One import circle of the graph as a list of modules, or None."""
    state = {}

    def visit(name, trail):
        state[name] = "open"
        for imported in sorted(graph.get(name, ())):
            if state.get(imported) == "open":
                return trail[trail.index(imported):] + [imported]
            if imported not in state:
                circle = visit(imported, trail + [imported])
                if circle:
                    return circle
        state[name] = "done"
        return None

    for name in sorted(graph):
        if name not in state:
            circle = visit(name, [name])
            if circle:
                return circle
    return None


def test_find_circle_known_answer():
    assert find_circle({"a": {"b"}, "b": {"c"}, "c": set()}) is None
    assert find_circle({"a": {"b"}, "b": {"c"}, "c": {"a"}}) == ["a", "b", "c", "a"]
    assert find_circle({"a": {"b"}, "b": {"b"}}) == ["b", "b"]


def test_no_import_circle():
    circle = find_circle(import_graph())
    assert circle is None, "import circle: " + " -> ".join(circle)


def test_model_reads_only_bench_modules_free_of_model():
    graph = import_graph()
    assert graph, "no modules found"
    below = {imported for name, found in graph.items() if name.startswith("model.")
             for imported in found if imported.startswith("bench.")}
    pending = list(below)
    while pending:
        for imported in graph[pending.pop()]:
            if imported.startswith("bench.") and imported not in below:
                below.add(imported)
                pending.append(imported)
    wrong = {name: sorted(m for m in graph[name] if m.startswith("model.")) for name in below}
    wrong = {name: found for name, found in wrong.items() if found}
    assert not wrong, f"bench modules that model/ reads import model/: {wrong}"


def test_every_module_imports_in_a_fresh_interpreter():
    names = modules()
    assert len(names) > 20
    env = dict(os.environ, PYTHONPATH=str(ROOT))
    result = subprocess.run([sys.executable, "-c", FRESH_IMPORTS, *names], cwd=ROOT, env=env,
                            capture_output=True, text=True)
    assert result.returncode == 0, result.stdout + result.stderr


def distribution(name):
    return re.sub(r"[-_.]+", "-", name).lower()


def read_pins(text):
    """{distribution: version} of a requirements file whose every line is name==version."""
    pins = {}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.split("#")[0].strip()
        if not line:
            continue
        found = PIN.fullmatch(line)
        if not found:
            raise ValueError(f"line {number}: {line!r} is not pinned as name==version")
        name = distribution(found[1])
        if name in pins:
            raise ValueError(f"line {number}: {found[1]} is pinned twice")
        pins[name] = found[2]
    if not pins:
        raise ValueError("no requirement")
    return pins


def third_party_imports():
    """Top-level modules that the project's Python imports from neither itself nor the
    standard library."""
    found = set()
    for folder in VENV_SOURCES:
        for path in sorted((ROOT / folder).glob("*.py")):
            for node in ast.walk(ast.parse(path.read_text(), str(path))):
                if isinstance(node, ast.Import):
                    names = [alias.name for alias in node.names]
                elif isinstance(node, ast.ImportFrom) and not node.level:
                    names = [node.module]
                else:
                    continue
                found.update(name.split(".")[0] for name in names)
    local = {name for name in found if (ROOT / name).is_dir() or (ROOT / f"{name}.py").is_file()}
    return found - local - set(sys.stdlib_module_names)


def test_read_pins_known_answer():
    text = "# imported\nnumpy==2.4.6\nscikit-rf==2.3.0  # skrf\n\nPython_Dateutil==4.0.0\n"
    assert read_pins(text) == {"numpy": "2.4.6", "scikit-rf": "2.3.0", "python-dateutil": "4.0.0"}


@pytest.mark.parametrize("text", ["", "# nothing\n", "numpy\n", "numpy>=2.4\n", "numpy==\n",
                                  "numpy = 2.4.6\n", "numpy==2.4.6 scipy==1.17.1\n",
                                  "numpy==2.4.6\nNumPy==2.4.5\n"])
def test_read_pins_refuses_loose_or_garbled_lines(text):
    with pytest.raises(ValueError):
        read_pins(text)


def test_every_imported_package_is_pinned_and_installed_at_its_pin():
    pins = read_pins(REQUIREMENTS.read_text())
    imported = third_party_imports()
    assert {"numpy", "scipy", "skrf", "matplotlib", "pytest"} <= imported
    providers = importlib.metadata.packages_distributions()
    for module in sorted(imported):
        names = providers.get(module)
        assert names, f"{module} is imported, and no installed distribution provides it"
        for name in names:
            assert distribution(name) in pins, f"{module} comes from {name}, which is not pinned"
            installed = importlib.metadata.version(name)
            assert installed == pins[distribution(name)], \
                f"{name} {installed} is installed, against its pin {pins[distribution(name)]}"
