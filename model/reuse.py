"""Ring, DAC and bias measurements kept between model bench runs of the same circuits.

The band tables, the kick run, the hop run and the noise runs take most of the
model bench's time, and none of them simulates the detector. A run whose key matches an
earlier one reuses that run's results. The key is a hash of everything those
runs read: the corner's header, the text of every subcircuit that the ring deck
instantiates and of the subcircuits under them, the supply, the temperatures,
the target, the bench's own sources and the simulator's version. A change to
any of them gives a new key; a change to a subcircuit outside them (the
detector's, say) does not.
"""

import hashlib
import os
import pickle
import subprocess
import sys
from pathlib import Path

import numpy as np

FOLDER = Path("build") / "cache" / "model"   # relative to the project's root, where signoff starts the bench
SOURCES = Path(__file__).resolve().parent


class ReuseError(RuntimeError):
    pass


def logical_lines(text):
    """SPICE lines with continuations joined and comments dropped."""
    lines = []
    for line in text.splitlines():
        line = line.split("$", 1)[0].rstrip()
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        if stripped.startswith("+"):
            if not lines:
                raise ReuseError("a continuation line opens the text")
            lines[-1] += " " + stripped[1:].strip()
        else:
            lines.append(stripped)
    return lines


def instance_cell(words):
    """The subcircuit that an X line names: its last word that is not a parameter."""
    names = [word for word in words[1:] if "=" not in word]
    if not names:
        raise ReuseError(f"instance {words[0]} names no subcircuit")
    return names[-1].lower()


def subcircuits(text):
    """Each subcircuit's name, with its lines and the subcircuits that its instances name."""
    found, name = {}, None
    for line in logical_lines(text):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            if name is not None:
                raise ReuseError(f"subcircuit {words[1]} opens inside {name}")
            if len(words) < 2:
                raise ReuseError("a .subckt line without a name")
            name = words[1].lower()
            if name in found:
                raise ReuseError(f"subcircuit {name} is defined twice")
            found[name] = ([line], set())
        elif head == ".ends":
            if name is None:
                raise ReuseError(".ends outside a subcircuit")
            found[name][0].append(line)
            name = None
        elif name is not None:
            found[name][0].append(line)
            if head.startswith("x"):
                found[name][1].add(instance_cell(words))
    if name is not None:
        raise ReuseError(f"subcircuit {name} is not closed")
    return found


def top_cells(deck):
    """Subcircuits that a deck instantiates outside any subcircuit."""
    cells, inside = set(), False
    for line in logical_lines(deck):
        words = line.split()
        head = words[0].lower()
        if head == ".subckt":
            inside = True
        elif head == ".ends":
            inside = False
        elif not inside and head.startswith("x"):
            cells.add(instance_cell(words))
    return cells


def used_text(definitions, roots):
    """The lines of the roots and of every subcircuit under them, in name order.

    Names with no definition here are the kit's devices, which the header's
    model files define.
    """
    missing = sorted(root for root in roots if root not in definitions)
    if missing:
        raise ReuseError(f"no definition of {', '.join(missing)}")
    seen, stack = set(), sorted(roots)
    while stack:
        name = stack.pop()
        if name in seen or name not in definitions:
            continue
        seen.add(name)
        stack.extend(sorted(definitions[name][1]))
    return "\n".join(line for name in sorted(seen) for line in definitions[name][0])


def simulator_version():
    done = subprocess.run(["ngspice", "-v"], capture_output=True, text=True)
    version = (done.stdout + done.stderr).strip()
    if done.returncode != 0 or "ngspice" not in version:
        raise ReuseError("ngspice gave no version")
    return version


def key(header, netlists, deck, settings, version=None):
    """Hash of what the ring, DAC and bias runs read.

    header and deck are texts, netlists the texts that define the subcircuits,
    settings a mapping of the figures that the runs take.
    """
    definitions = {}
    for text in netlists:
        for name, value in subcircuits(text).items():
            if name in definitions:
                raise ReuseError(f"subcircuit {name} is defined twice")
            definitions[name] = value
    digest = hashlib.sha256()
    parts = [
        "header", header,
        "circuits", used_text(definitions, top_cells(deck)),
        "settings", "\n".join(f"{name} = {settings[name]!r}" for name in sorted(settings)),
        "simulator", version if version is not None else simulator_version(),
        "python", f"{sys.version} numpy {np.__version__}",
    ]
    for source in sorted(SOURCES.glob("*.py")):
        parts += [f"source {source.name}", source.read_text()]
    for part in parts:
        data = part.encode()
        digest.update(len(data).to_bytes(8, "little"))
        digest.update(data)
    return digest.hexdigest()


def path(name, folder=FOLDER):
    return Path(folder) / f"{name}.pickle"


def load(name, folder=FOLDER):
    """The kept results for this key, or None where there are none."""
    file = path(name, folder)
    if not file.exists():
        return None
    try:
        kept_name, results = pickle.loads(file.read_bytes())
    except Exception as error:
        raise ReuseError(f"{file} cannot be read ({error}); remove it to measure again") from None
    if kept_name != name:
        raise ReuseError(f"{file} holds the results of key {kept_name}")
    return results


def save(name, results, folder=FOLDER):
    file = path(name, folder)
    file.parent.mkdir(parents=True, exist_ok=True)
    partial = file.with_suffix(f".{os.getpid()}.part")
    partial.write_bytes(pickle.dumps((name, results)))
    partial.replace(file)
    return file
