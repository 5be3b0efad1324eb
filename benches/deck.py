"""Running ngspice from a command bench, and reading the netlists that the sign-off tool hands it."""

import os
import re
import subprocess
from pathlib import Path

KIT_CELLS = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice"
SI = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}


class BenchError(Exception):
    pass


def environment():
    names = ("DIR", "HEADER", "NETLIST", "VDD", "VREF", "VCM")
    missing = [f"SIGNOFF_{name}" for name in names if not os.environ.get(f"SIGNOFF_{name}")]
    if missing:
        raise BenchError(f"not set: {', '.join(missing)}")
    return {name.lower(): os.environ[f"SIGNOFF_{name}"] for name in names}


def run_ngspice(folder, name, body):
    deck = folder / f"{name}.sp"
    deck.write_text(body)
    log = folder / f"{name}.log"
    with log.open("w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    trouble = [line for line in text.splitlines()
               if re.search(r"^\s*(Error|ERROR|Fatal)\b|error:|Timestep too small|simulation\(s\) aborted|could not find", line)]
    if done.returncode != 0 or trouble:
        raise BenchError(f"ngspice failed on {deck}: {trouble[0] if trouble else f'exit code {done.returncode}'}")
    return text


def number(text):
    """A SPICE number, with or without its scale suffix."""
    found = re.fullmatch(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[fpnumk])?\w*", text.strip().lower())
    if not found:
        raise BenchError(f"not a number: {text}")
    return float(found[1]) * SI.get(found[2], 1)


def subckt_lines(path, name):
    """The element lines of one .subckt, continuations joined, and its ports."""
    path = Path(path)
    if not path.is_file():
        raise BenchError(f"no netlist {path}")
    text = re.sub(r"\n\+", " ", path.read_text(errors="replace"))
    body = re.search(rf"(?ims)^\.subckt\s+{name}\s+([^\n]*)\n(.*?)^\.ends", text)
    if not body:
        raise BenchError(f"{path} has no .subckt {name}")
    ports = [word for word in body[1].split() if "=" not in word]
    lines = [line.strip() for line in body[2].splitlines() if line.strip() and not line.lstrip().startswith("*")]
    return ports, lines
