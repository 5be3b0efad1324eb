"""Kit cells whose transistors share their models, for the decks that carry the logic's gates.

Each kit transistor is a subcircuit that holds every bin of its model, with expressions in its own parameters, so
ngspice copies all the bins into each instance, and the time that it takes to expand a deck grows faster than the
number of those copies: the power bench's gate deck, with about 16,000 kit transistors, took 80 s to expand and
parse and 5.7 GB of memory with the sign-off tool's start-up file, and about 40 minutes without it beside other runs
(decks of 50, 100 and 200 kit buffers: 1.7, 5.3 and 18.6 s of expansion). This module writes the kit cells that a
deck uses with each transistor (or resistor) as the device line of its subcircuit, whose parameters are evaluated
once for each geometry at the top level, and with that geometry's model bins renamed and shared by every device of
it. ngspice evaluates the same expressions on the same values, so each device gets the model that it had; only a
mismatch draw, which the subcircuit makes for each instance, would be shared, so a header with mismatch switched on
is refused.
"""

import re
from decimal import Decimal
from pathlib import Path

from deck import KIT_CELLS, SI, BenchError, number, number_parts

ASSIGNMENT = re.compile(r"([A-Za-z_]\w*)\s*=\s*(\{[^{}]*\}|[^\s{}=]+)")
NAME = re.compile(r"(?<![\w.])[A-Za-z_]\w*")
CELL = re.compile(r"\bsky130_fd_sc_hd__\w+", re.IGNORECASE)


def logical_lines(path):
    """The lines of a SPICE file without its comment lines, with continuations joined."""
    lines = []
    for raw in Path(path).read_text(errors="replace").splitlines():
        line = raw.strip()
        if not line or line.startswith("*"):
            continue
        if line.startswith("+"):
            if not lines:
                raise BenchError(f"{path} begins with a continuation")
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def decimal(text):
    """A SPICE number with its scale suffix, exactly, so that a size on a bin's boundary compares as equal."""
    mantissa, suffix = number_parts(text)
    return Decimal(mantissa) * (Decimal(repr(SI[suffix])) if suffix else 1)


def split_assignments(text):
    """The words before the first assignment, and the assignments in order."""
    first = ASSIGNMENT.search(text)
    head = text[:first.start()] if first else text
    return head.split(), ASSIGNMENT.findall(text[len(head):])


def subcircuits(paths, wanted):
    """{name: lines} of the .subckt blocks named in wanted, from the files and everything that they include, and
    the last scale option that they set (1 without one)."""
    found, seen, scale = {}, set(), [Decimal(1)]

    def walk(path):
        path = Path(path).resolve()
        if path in seen:
            return
        if not path.is_file():
            raise BenchError(f"no file {path}")
        seen.add(path)
        lines = logical_lines(path)
        index = 0
        while index < len(lines):
            words = lines[index].split()
            key = words[0].lower()
            if key in (".include", ".inc"):
                walk(path.parent / words[1].strip("\"'"))
            elif key == ".lib":
                raise BenchError(f"{path} reads a .lib section, which this reader does not follow")
            elif key in (".option", ".options"):
                for name, value in ASSIGNMENT.findall(lines[index]):
                    if name.lower() == "scale":
                        scale[0] = decimal(value)
            elif key == ".subckt":
                end = next((at for at in range(index + 1, len(lines)) if lines[at].split()[0].lower() == ".ends"), None)
                if end is None:
                    raise BenchError(f"{path}: .subckt {words[1]} has no .ends")
                name = words[1].lower()
                if name in wanted:
                    if name in found and found[name] != lines[index:end]:
                        raise BenchError(f"{path} defines {words[1]} a second time, differently")
                    found[name] = lines[index:end]
                index = end
            index += 1

    for path in paths:
        walk(path)
    return found, scale[0]


def holds(model, length, width):
    """Whether a model bin's ranges hold the length and width, in metres."""
    bounds = {key.lower(): value for key, value in ASSIGNMENT.findall(model)
              if key.lower() in ("lmin", "lmax", "wmin", "wmax")}
    if len(bounds) != 4:
        raise BenchError(f"the bin {model.split()[1]} does not give all of lmin, lmax, wmin and wmax")
    low_l, high_l, low_w, high_w = (decimal(bounds[key]) for key in ("lmin", "lmax", "wmin", "wmax"))
    return low_l <= length < high_l and low_w <= width < high_w


class Device:
    """A kit device subcircuit: its ports, its parameters in order, its device line and its model bins."""

    def __init__(self, name, lines):
        self.name = name
        head, defaults = split_assignments(lines[0])
        self.ports = [word.lower() for word in head[2:] if word.lower() != "params:"]
        self.parameters = [(key.lower(), value) for key, value in defaults]
        self.device, self.models = None, []
        for line in lines[1:]:
            key = line.split()[0].lower()
            if key == ".param":
                self.parameters += [(name.lower(), value) for name, value in ASSIGNMENT.findall(line[len(key):])]
            elif key == ".model":
                self.models.append(line)
            elif key[0] in "mr" and self.device is None:
                self.device = line
            else:
                raise BenchError(f"{name}: cannot share the models of a subcircuit with the line '{line[:60]}'")
        if self.device is None:
            raise BenchError(f"{name} holds no device line")
        self.local = {key for key, _ in self.parameters}
        self.model_names = {line.split()[1].split(".")[0].lower() for line in self.models}

    def rename(self, text, suffix):
        """text with the subcircuit's own parameter names inside braces given the geometry's suffix."""
        return re.sub(r"\{[^{}]*\}", lambda braces: NAME.sub(
            lambda word: word[0] + suffix if word[0].lower() in self.local else word[0], braces[0]), text)

    def top_level(self, suffix, given, scale):
        """The geometry's parameters and its model, as top-level lines.

        Of a binned model only the bin whose ranges hold the drawn length and width, lmin <= L < lmax and
        wmin <= W < wmax, is written: under the sign-off tool's start-up file the kit's subcircuit takes the upper
        bin for a width on a boundary (a 1 um pfet_01v8_hvt gets the 1 to 3 um bin), where ngspice's own binning of
        a top-level model takes the lower one, and the two bins differ off the typical corner."""
        values = dict(self.parameters)
        if unknown := set(given) - set(values):
            raise BenchError(f"{self.name} has no parameter {', '.join(sorted(unknown))}")
        values.update(given)
        lines = [f".param {key}{suffix} = {self.rename(value, suffix)}" for key, value in values.items()]
        models = self.models
        if any("." in line.split()[1] for line in models):
            if {"l", "w"} - set(given) or decimal(values.get("nf", "1")) != 1:
                raise BenchError(f"{self.name}: a binned instance needs its l and w, and one finger")
            length, width = decimal(given["l"]) * scale, decimal(given["w"]) * scale
            models = [line for line in models if holds(line, length, width)]
            if len(models) != 1:
                raise BenchError(f"{self.name}: {len(models)} bins hold l = {given['l']}, w = {given['w']}")
        for model in models:
            words = model.split(maxsplit=2)
            lines.append(f".model {words[1].partition('.')[0]}{suffix} {self.rename(words[2], suffix)}")
        return lines

    def device_line(self, instance, nodes, suffix):
        """The subcircuit's device line in place of one instance of it."""
        head, assignments = split_assignments(self.device)
        ports = dict(zip(self.ports, nodes))
        words = [f"{head[0][0]}{instance}"]
        for word in head[1:]:
            if word.lower() in ports:
                words.append(ports[word.lower()])
            elif word.lower() in self.model_names:
                words.append(f"{word}{suffix}")
            else:
                raise BenchError(f"{self.name}: the device line names '{word}', neither a port nor a model")
        words += [f"{key} = {self.rename(value, suffix)}" for key, value in assignments]
        return " ".join(words)


def mismatch_off(header):
    """The corner header sets no mismatch, so one draw for each geometry is the draw for each device."""
    text = Path(header).read_text(errors="replace")
    found = re.search(r"(?im)^\s*\.param\s+mc_mm_switch\s*=\s*(\S+)", text)
    if not found or number(found[1]) != 0:
        raise BenchError(f"{header} does not set MC_MM_SWITCH=0, and shared models would share one mismatch draw")


def include_line(env, name, deck_lines, netlists):
    """The .include of the kit cells that a deck, its netlists and the sign-off tool's netlist of the project's
    cells use, written with shared models to the run folder as NAME_cells.spice."""
    path = Path(env["dir"]) / f"{name}_cells.spice"
    texts = ["\n".join(deck_lines), *(Path(netlist).read_text() for netlist in [*netlists, env["netlist"]])]
    write_cells(env["header"], texts, path)
    return f'.include "{path}"'


def write_cells(header, deck_texts, path, library=KIT_CELLS):
    """Write the cells of library that the texts name, with shared models, to path; returns the number of
    geometries."""
    mismatch_off(header)
    wanted = {name.lower() for text in deck_texts for name in CELL.findall(text)}
    cells, _ = subcircuits([library], wanted)
    if missing := wanted - set(cells):
        raise BenchError(f"the kit's cell netlist has no {', '.join(sorted(missing))}")
    calls = {split_assignments(line)[0][-1].lower()
             for lines in cells.values() for line in lines[1:] if line[0] in "xX"}
    found, scale = subcircuits([header], calls)
    devices = {name: Device(name, lines) for name, lines in found.items()}
    if missing := calls - set(devices):
        raise BenchError(f"the corner header defines no {', '.join(sorted(missing))}")

    geometries, top, body = {}, [], []
    for name in sorted(cells):
        lines = cells[name]
        body.append(lines[0])
        for line in lines[1:]:
            if line[0] not in "xX":
                body.append(line)
                continue
            head, assignments = split_assignments(line)
            device = devices[head[-1].lower()]
            # the instance's own words, so that ngspice reads the same number from them as from the kit's line
            given = {key.lower(): value.lower() for key, value in assignments}
            key = (device.name, tuple(sorted(given.items())))
            if key not in geometries:
                geometries[key] = f"__g{len(geometries)}"
                top += device.top_level(geometries[key], given, scale)
            body.append(device.device_line(head[0], head[1:-1], geometries[key]))
        body.append(".ends")
    Path(path).write_text("* generated by benches/shared_models.py from the kit's cell netlist and the corner header;"
                          " kit cells with their transistors' models shared by geometry\n"
                          + "\n".join(top + body) + "\n")
    return len(geometries)
