"""The package's parts import downward only: primitives, then sim, then the blocks."""

import ast
from pathlib import Path

import pytest

PACKAGE = Path(__file__).resolve().parents[1] / "enalp"
BELOW = {"primitives": set(), "sim": {"primitives"}}


def imported_parts(path):
    """The parts of enalp that one module imports, absolute or relative; its own part counts as none."""
    parts = set()
    for node in ast.walk(ast.parse(path.read_text())):
        if isinstance(node, ast.Import):
            names = [alias.name for alias in node.names]
        elif isinstance(node, ast.ImportFrom) and node.level != 1:
            base = node.module or "" if node.level == 0 else ".".join(filter(None, ("enalp", node.module)))
            names = [f"{base}.{alias.name}" for alias in node.names] if base == "enalp" else [base]
        else:
            continue
        parts.update(name.split(".")[1] for name in names if name.startswith("enalp."))
    return parts


@pytest.mark.parametrize("part", sorted(BELOW))
def test_a_part_imports_only_the_parts_below_it(part):
    for path in sorted((PACKAGE / part).glob("*.py")):
        upward = imported_parts(path) - BELOW[part] - {part}
        assert not upward, f"{path.name} imports {', '.join(sorted(upward))}"


def test_an_upward_import_is_found(tmp_path):
    (tmp_path / "sim").mkdir()
    for text in ("from ..vco import bench\n", "from enalp.vco.hand import ring_period\n", "from enalp import vco\n", "import enalp.vco.bench\n"):
        module = tmp_path / "sim" / "probe.py"
        module.write_text(text)
        assert "vco" in imported_parts(module), text


def test_a_garbled_module_fails(tmp_path):
    module = tmp_path / "broken.py"
    module.write_text("from . import (\n")
    with pytest.raises(SyntaxError):
        imported_parts(module)
