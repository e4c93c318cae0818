# ------------------------------------------------------------------------------
# spice.py : ngspice runs of rendered benches, and their outputs
# ------------------------------------------------------------------------------
"""Runs a bench deck in ngspice and reads what it prints and writes.

The sign-off command supplies models, temperature and parameters to the
benches. Tests and studies that run a bench outside it use header() for the
same lines, one ngspice thread a run and one folder a run.
"""

import hashlib
import os
import re
import subprocess
import tempfile
from pathlib import Path

from . import kits

FIGURE = re.compile(r"^(\w+) = (\S+)$", re.M)


class SpiceError(RuntimeError):
    """An ngspice run that failed, or an output that cannot be read."""


# SKY130 devices kept in the narrowed library: the 1.8 V fets
KEPT = ("sky130_fd_pr__nfet_01v8", "sky130_fd_pr__nfet_01v8_lvt", "sky130_fd_pr__pfet_01v8",
        "sky130_fd_pr__pfet_01v8_hvt", "sky130_fd_pr__pfet_01v8_lvt")
NARROWED = "models_fet.spice"
# SKY130 sizes are in um (.option scale=1.0u of the kit)
SCALE = {"sky130": 1e-6}
NUMBER = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:e[-+]?\d+)?)(meg|[tgkmunpf])?[a-z]*", re.I)
SUFFIX = {"t": 1e12, "g": 1e9, "meg": 1e6, "k": 1e3, "m": 1e-3, "u": 1e-6, "n": 1e-9, "p": 1e-12, "f": 1e-15}


def header(kit_name, corner, temperature, parameters, whole=False, texts=None):
    """Model, temperature and parameter lines for a kit's corner.

    Hazard: ngspice 45 takes 15 to 19 s to read SKY130's combined library on
    this machine, nearly all of it in the subcircuits of models_fet.spice
    that no deck here calls (the 5, 10, 16 and 20 V devices), and 0.5 s
    without them; and each instance of a kept fet copies the 100 or more
    size bins that its subcircuit holds, which took 29 s of a 40 s
    whole-core deck. A SKY130 deck therefore takes the lines of the
    corner's section with that one file narrowed (narrowed_section): to
    the fets of KEPT, or, with texts (the deck's own lines and netlists), to
    the fets that their X lines call and the bins that hold the sizes
    called. A deck that calls another fet stops in ngspice on an unknown
    subcircuit. whole=True gives the kit's .lib line instead.
    """
    kit = kits.kit(kit_name)
    if corner not in kit.corners:
        raise SpiceError(f"kit {kit_name} has no corner {corner!r}")
    models = Path(os.environ["PDK_ROOT"]) / kit.model_path
    if kit_name == "sky130":
        if whole:
            lines = [f".lib {models} {corner}"]
        else:
            kept = {name: None for name in KEPT} if texts is None else called_sizes(texts, SCALE[kit_name], KEPT)
            lines = narrowed_section(models, corner, kept)
    else:
        lines = [f".lib {models}/cornerMOSlv.lib mos_{corner}"]
    lines.append(f".temp {temperature}")
    lines += [f".param {name}={value}" for name, value in parameters.items()]
    return lines


def included(lines):
    """The text of lines, then the text of each file that an .include line of them names."""
    texts = ["\n".join(lines)]
    for line in lines:
        words = line.split()
        if len(words) == 2 and words[0].lower() == ".include":
            path = Path(words[1].strip("'\""))
            if not path.exists():
                raise SpiceError(f"included file {path} is missing")
            texts.append(path.read_text())
    return texts


def number(text):
    """A SPICE number with its scale suffix, or None for an expression."""
    found = NUMBER.fullmatch(text.strip())
    if not found:
        return None
    return float(found.group(1)) * SUFFIX.get((found.group(2) or "").lower(), 1.0)


def called_sizes(texts, scale, devices):
    """{device: set of (l, w) in m, or None where a call's size is not a
    number} of the devices that X lines of texts call; w is taken both whole
    and per finger."""
    found = {}
    for text in texts:
        for line in text.splitlines():
            words = line.split()
            if not words or words[0][:1].lower() != "x":
                continue
            names = [word for word in words if "=" not in word]
            if names[-1] not in devices:
                continue
            values = {key.lower(): number(value) for key, value in
                      (word.split("=", 1) for word in words if "=" in word)}
            length, width, fingers = values.get("l"), values.get("w"), values.get("nf", 1.0)
            sizes = found.setdefault(names[-1], set())
            if sizes is None:
                continue
            if None in (length, width, fingers) or fingers <= 0:
                found[names[-1]] = None
                continue
            sizes.add((length * scale, width * scale))
            sizes.add((length * scale, width * scale / fingers))
    return found


def narrowed_section(library, corner, kept):
    """The lines of section corner of a .lib file, includes made absolute and
    the fet models narrowed to kept, {subcircuit: sizes or None} (narrowed)."""
    library = Path(library)
    text = library.read_text()
    found = re.search(rf"^\.lib\s+{re.escape(corner)}\s*$(.*?)^\.endl\s+{re.escape(corner)}\s*$", text,
                      re.M | re.S)
    if not found:
        raise SpiceError(f"{library}: no section {corner}")
    lines = []
    for line in found.group(1).splitlines():
        words = line.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].lower() == ".include" and len(words) == 2:
            path = library.parent / words[1].strip("'\"")
            lines.append(f".include {narrowed(path, kept) if path.name == NARROWED else path}")
        elif words[0].lower() == ".param":
            lines.append(line.strip())
        else:
            raise SpiceError(f"{library}: unexpected line {line!r} in section {corner}")
    return lines


def bin_holds(card, sizes, path):
    """Whether a .model card's size bin holds one of sizes, (l, w) in m;
    a card without bin limits holds every size."""
    text = " ".join(line.lstrip("+") for line in card if not line.lstrip().startswith("*"))
    limits = {}
    for name in ("lmin", "lmax", "wmin", "wmax"):
        found = re.search(rf"\b{name}\s*=\s*(\S+)", text, re.I)
        limits[name] = number(found.group(1)) if found else None
    if all(value is None for value in limits.values()):
        return True
    if None in limits.values():
        raise SpiceError(f"{path}: model card {card[0].split()[1]} has a partial size bin")
    # closed and a little wider than ngspice's half-open bins: a spare bin does no harm
    slack = 1e-6

    def inside(value, low, high):
        return low * (1 - slack) <= value <= high * (1 + slack)

    return any(inside(length, limits["lmin"], limits["lmax"]) and inside(width, limits["wmin"], limits["wmax"])
               for length, width in sizes)


def narrowed(path, kept):
    """A copy of a model file with only the subcircuits of kept, {name: sizes
    or None}, each with the size bins that hold its sizes (all where None),
    written once in the temporary folder; its path."""
    path = Path(path)
    status = path.stat()
    described = "|".join(f"{name}:{'all' if kept[name] is None else sorted(kept[name])}" for name in sorted(kept))
    key = f"{path.resolve()}|{status.st_size}|{status.st_mtime_ns}|{described}"
    folder = Path(tempfile.gettempdir()) / f"kurrentscale-{os.getuid()}"
    copy = folder / f"{path.stem}_{hashlib.sha256(key.encode()).hexdigest()[:16]}.spice"
    if copy.exists():
        return copy
    lines, inside, keep, names, card, cards, seen = [], None, True, set(), None, 0, 0

    def close_card():
        nonlocal card, cards, seen
        if card is not None:
            seen += 1
            if kept[inside] is None or bin_holds(card, kept[inside], path):
                lines.extend(card)
                cards += 1
        card = None

    for number_of_line, line in enumerate(path.read_text().splitlines(), start=1):
        words = line.split()
        command = words[0].lower() if words else ""
        if command == ".subckt":
            if inside or len(words) < 2:
                raise SpiceError(f"{path}:{number_of_line}: unexpected .subckt")
            inside, keep, cards, seen = words[1], words[1] in kept, 0, 0
            names.add(words[1])
        elif inside and keep and card is not None and (command.startswith(("+", "*")) or not words):
            card.append(line)
            continue
        elif inside and keep:
            close_card()
            if command == ".model":
                card = [line]
                continue
        if command == ".ends":
            if not inside:
                raise SpiceError(f"{path}:{number_of_line}: .ends outside a subcircuit")
            if keep and seen and not cards:
                raise SpiceError(f"{path}: no size bin of {inside} holds {sorted(kept[inside])}")
        if keep:
            lines.append(line)
        if command == ".ends":
            inside, keep = None, True
    if inside:
        raise SpiceError(f"{path}: subcircuit {inside} has no .ends")
    missing = sorted(set(kept) - names)
    if missing:
        raise SpiceError(f"{path}: no subcircuit {', '.join(missing)}")
    folder.mkdir(parents=True, exist_ok=True)
    # written aside, then renamed, for workers that start together
    with tempfile.NamedTemporaryFile("w", dir=folder, suffix=".part", delete=False) as part:
        part.write(f"* {path} narrowed by kurrentscale.spice to {described}\n")
        part.write("\n".join(lines) + "\n")
    os.replace(part.name, copy)
    return copy


def spiceinit(kit_name):
    """The .spiceinit lines of a run: one thread, and SG13G2's compiled models."""
    lines = []
    if kit_name == "sg13g2":
        osdi = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/osdi"
        lines += [f"osdi {path}" for path in sorted(osdi.glob("*.osdi"))]
    return lines + ["set num_threads=1"]


def run(deck, folder, kit_name=None, refuse=None):
    """Runs deck (a path) in folder with one thread; returns the printed figures.

    refuse, a compiled pattern, fails the run where ngspice's output matches it.
    """
    folder = Path(folder)
    (folder / ".spiceinit").write_text("\n".join(spiceinit(kit_name)) + "\n")
    result = subprocess.run(["ngspice", "-b", str(deck)], capture_output=True, text=True, cwd=folder)
    if result.returncode != 0 or re.search(r"^Error", result.stdout + result.stderr, re.M):
        raise SpiceError(f"{deck}: ngspice failed\n{result.stdout[-2000:]}\n{result.stderr[-2000:]}")
    if refuse is not None and refuse.search(result.stdout + result.stderr):
        raise SpiceError(f"{deck}: ngspice printed {refuse.pattern!r}")
    return {name: float(value) for name, value in FIGURE.findall(result.stdout)}


def gain_codes(path):
    """The gain error of every code, {(injection units, bias units): percent}, from gain_codes.txt."""
    path = Path(path)
    if not path.exists():
        raise SpiceError(f"{path}: no such file")
    codes, errors = {}, {}
    for number, line in enumerate(path.read_text().splitlines()[1:], start=2):
        words = line.split()
        try:
            kind, injection, values = words[0], int(words[1]), [float(word) for word in words[2:]]
        except (IndexError, ValueError):
            raise SpiceError(f"{path}:{number}: unreadable line {line!r}") from None
        if kind not in ("codes", "errors") or len(values) != 31:
            raise SpiceError(f"{path}:{number}: expected codes or errors and 31 values, not {line!r}")
        (codes if kind == "codes" else errors)[injection] = values
    if set(codes) != set(range(1, 32)) or set(errors) != set(codes):
        raise SpiceError(f"{path}: the 31 injection counts are not all there with codes and errors")
    table = {}
    for injection, bias_codes in codes.items():
        for code, error in zip(bias_codes, errors[injection]):
            table[(injection, round(code))] = error
    if set(table) != {(i, b) for i in range(1, 32) for b in range(1, 32)}:
        raise SpiceError(f"{path}: the bias codes are not 1 to 31 for every injection count")
    return table


def largest_difference(first, second):
    """The largest |first - second| over two per-code tables, and its code."""
    if set(first) != set(second) or not first:
        raise SpiceError("the two gain tables do not hold the same codes")
    return max((abs(first[code] - second[code]), code) for code in sorted(first))


def run_gain_bench(bench, netlist, point, corner, vdd, temperature, iin, folder, root="."):
    """Renders a gain bench for the design point, runs it on netlist and returns
    its figures and its per-code table."""
    from . import design

    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    deck = folder / f"{bench}.sp"
    design.bench(bench, point, root, deck)
    kit_name = design.load_point(point)["kit"]
    lines = deck.read_text().splitlines()
    include = [f".include {Path(netlist).resolve()}"]
    lines[1:1] = header(kit_name, corner, temperature, {"vdd": vdd, "iin": iin},
                        texts=included(lines + include)) + include
    deck.write_text("\n".join(lines) + "\n")
    figures = run(deck, folder, kit_name)
    return figures, gain_codes(folder / "gain_codes.txt")
