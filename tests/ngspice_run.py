"""One way to run a bench deck in plain ngspice for the measurement tests.

The tests swap a cell for a stand-in of known answer and run the bench's own deck
outside signoff: this module writes the deck (title, optional kit models at tt,
.param lines, includes, then the bench's body with its relative .include of
interface.sp made absolute), runs ngspice in the given folder and reads every
"name = number" line. A missing ngspice or PDK_ROOT fails the test, never skips it.
"""

import os
import re
import shutil
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*([-+0-9.eE]+)\s*$")


def run_deck(deck, folder, includes=(), params=(), vdd=1.8, kit_models=True, edit=None):
    """Run `deck` (a path) with `includes`, then `params`, ahead of its body; return (exit code, figures, log).

    params: (name, value) pairs written as .param lines; edit: a function applied
    to the body's text (for a test that renames the cell that the deck instantiates).
    """
    assert shutil.which("ngspice"), "ngspice is missing: the check cannot run"
    title, body = Path(deck).read_text().split("\n", 1)
    body = re.sub(r"(?m)^\.include (benches/)?interface\.sp$", f".include {ROOT / 'benches' / 'interface.sp'}", body)
    if edit:
        body = edit(body)
    head = [title]
    if kit_models:
        pdk = os.environ.get("PDK_ROOT")
        assert pdk, "PDK_ROOT is not set: the check cannot run"
        head += [f".lib {pdk}/sky130A/libs.tech/combined/sky130.lib.spice tt", ".temp 27"]
    head += [f".include {path}" for path in includes]
    # after the includes, so that a test's values win over a stand-in's defaults
    head += [f".param vdd={vdd}"] + [f".param {name}={value}" for name, value in params]
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    (folder / "run.sp").write_text("\n".join(head) + "\n" + body)
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=folder, capture_output=True, text=True, timeout=600)
    log = done.stdout + done.stderr
    figures = {}
    for line in done.stdout.split("\n"):
        match = FIGURE.match(line)
        if match:
            figures[match[1]] = float(match[2])
    return done.returncode, figures, log


def set_params(text, **params):
    """A stand-in's text with each named .param line set to a new value; each must exist."""
    for key, val in params.items():
        pattern = re.compile(rf"^\.param {key} = .*$", re.M)
        assert pattern.search(text), key
        text = pattern.sub(f".param {key} = {val}", text)
    return text


def strip_cells(body):
    """Drop a deck's includes of the cells, for a stand-in that replaces them."""
    return re.sub(r"(?m)^\.include \.\./cells/.*$", "", body)
