"""Layout script tests"""

import ast
import os

import pytest

ROOT = os.path.join(os.path.dirname(os.path.abspath(__file__)), "..")
SCRIPTS = ["scripts/layout/bootstrap.py", "scripts/layout/mdac.py"]


def strings_and_names(path):
    with open(os.path.join(ROOT, path)) as handle:
        tree = ast.parse(handle.read())
    strings = [node.value for node in ast.walk(tree) if isinstance(node, ast.Constant) and isinstance(node.value, str)]
    names = {node.id for node in ast.walk(tree) if isinstance(node, ast.Name)}
    names |= {node.attr for node in ast.walk(tree) if isinstance(node, ast.Attribute)}
    imports = {alias.name for node in ast.walk(tree) if isinstance(node, (ast.Import, ast.ImportFrom))
               for alias in node.names}
    imports |= {node.module for node in ast.walk(tree) if isinstance(node, ast.ImportFrom) and node.module}
    return strings, names, imports


@pytest.mark.parametrize("path", SCRIPTS)
def test_layout_script_reads_no_schematic(path):
    print(f"layout: reading {path}")
    strings, names, imports = strings_and_names(path)
    assert not [text for text in strings if text.endswith((".sp", ".cdl")) or text in ("ip", "ip/") or "ip/" in text]
    assert "read_schematic" not in names
    assert not {"ota_layout"} & imports

