import ast
import pathlib

import pytest

ROOT = pathlib.Path(__file__).resolve().parents[1]

# Entry points of the benches in signoff/noscal7.toml
BENCHES = {"noscal7.loop", "noscal7.model_bench", "noscal7.mismatch", "noscal7.ringcheck", "noscal7.benchpost",
           "noscal7.noisepost", "tb.logic"}


def imported(path):
    """Project modules that a file imports, at any depth of the file."""
    names = set()
    for node in ast.walk(ast.parse(path.read_text(), str(path))):
        if isinstance(node, ast.ImportFrom) and node.module in ("noscal7", "tb"):
            names |= {f"{node.module}.{alias.name}" for alias in node.names}
        elif isinstance(node, ast.ImportFrom) and node.module and node.module.split(".")[0] in ("noscal7", "tb"):
            names.add(node.module)
        elif isinstance(node, ast.Import):
            names |= {alias.name for alias in node.names if alias.name.split(".")[0] in ("noscal7", "tb")}
    return names


def modules():
    for folder in ("noscal7", "tb"):
        for path in sorted((ROOT / folder).glob("*.py")):
            yield f"{folder}.{path.stem}", path


def test_no_module_imports_a_bench():
    found = {name: sorted(imported(path) & BENCHES) for name, path in modules()}
    assert {name: benches for name, benches in found.items() if benches} == {}


def test_the_bench_list_names_real_modules():
    assert BENCHES <= {name for name, _ in modules()}


def test_the_finder_sees_nested_and_dotted_imports(tmp_path):
    path = tmp_path / "sample.py"
    path.write_text("import os\nfrom noscal7 import loop, model\n\ndef f():\n    from noscal7.mismatch import main\n")
    assert imported(path) == {"noscal7.loop", "noscal7.model", "noscal7.mismatch"}
    path.write_text("from noscal7 import (\n")
    with pytest.raises(SyntaxError):
        imported(path)
