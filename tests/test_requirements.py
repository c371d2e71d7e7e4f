import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]


def requirements(text):
    """Package names of a requirements file, one pinned package a line."""
    names = []
    for line in text.splitlines():
        line = line.split("#", 1)[0].strip()
        if not line:
            continue
        match = re.fullmatch(r"([A-Za-z0-9_.-]+)==[0-9][A-Za-z0-9.]*", line)
        assert match, f"requirement {line!r} is not a pinned package"
        names.append(match.group(1))
    return names


def imported(sources):
    found = set()
    for path in sources:
        for match in re.finditer(r"^\s*(?:import|from)\s+([A-Za-z_][A-Za-z0-9_]*)", path.read_text(), re.MULTILINE):
            found.add(match.group(1))
    return found


def test_every_installed_package_is_imported():
    names = requirements((ROOT / "requirements.txt").read_text())
    sources = [path for folder in ("model", "tests") for path in (ROOT / folder).rglob("*.py")]
    assert {"numpy", "scipy", "numba", "control"} <= set(names)
    assert not set(names) - imported(sources)


def test_requirements_reader_refuses_a_loose_line():
    assert requirements("numpy==2.2.6\n\n# plotting\nmatplotlib==3.10.3\n") == ["numpy", "matplotlib"]
    for bad in ("numpy", "numpy>=2", "numpy==", "-r other.txt"):
        with pytest.raises(AssertionError):
            requirements(bad)


def test_import_reader_finds_both_forms(tmp_path):
    source = tmp_path / "a.py"
    source.write_text("import scipy.integrate\nfrom control import tf\n    import numba\nx = 'import nokit'\n")
    assert imported([source]) == {"scipy", "control", "numba"}
