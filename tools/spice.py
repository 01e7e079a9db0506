"""Deck assembly and ngspice runs for the command benches."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
OSDI = ["psp103.osdi", "psp103_nqs.osdi", "r3_cmc.osdi", "mosvar.osdi"]
FIGURE = re.compile(r"^([A-Za-z_][A-Za-z0-9_]*)\s*=\s*([-+0-9.eE]+)(\s+(at|from|to)\s*=.*)?\s*$")
FAILURES = re.compile(r"^\s*error\b|\berror:|aborted|timestep too small|singular matrix|no such vector",
                      re.IGNORECASE)


class SpiceError(Exception):
    pass


def environment():
    """The corner settings that signoff passes to a command bench."""
    names = ["SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_CORNER"]
    missing = [name for name in names if not os.environ.get(name)]
    if missing:
        raise SpiceError("not run by signoff: " + ", ".join(missing) + " unset")
    return {name: os.environ[name] for name in names}


def header(path, trim=False):
    """The corner's model lines; for the trim search, 27 C and 1.2 V without mismatch."""
    text = Path(path).read_text()
    if not trim:
        return text
    lines = []
    for line in text.splitlines():
        if line.lower().startswith(".lib"):
            line = line.replace("_mismatch", "")
        elif line.lower().startswith(".temp"):
            line = ".temp 27"
        elif line.lower().startswith(".param vdd"):
            line = ".param vdd=1.2"
        lines.append(line)
    return "\n".join(lines) + "\n"


def spiceinit(folder):
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.tech/ngspice/osdi"
    lines = ["set num_threads=1"] + [f"osdi {kit / name}" for name in OSDI]
    (Path(folder) / ".spiceinit").write_text("\n".join(lines) + "\n")


WELLS = ROOT / "build" / "layout" / "renpilot_core.spice"
DIODES = "ihp-sg13g2/libs.tech/ngspice/models/diodes.lib"


def with_wells(text, wells_text):
    """The netlist with the drawn core's n-well junctions added inside renpilot_core.

    signoff takes no ddnwpsub, so its extracted core has no wells. The extraction step's
    netlist (layout/wells.py) holds the same devices plus one junction for each drawn well,
    and those junction lines go into the core here. Any other difference between the two
    means they come from different layouts, and the deck is not built.
    """
    core = core_block(text)
    drawn = core_block(wells_text)
    junctions = [line for line in drawn if line[:1] in "xX" and
                 [word for word in line.split() if "=" not in word][-1:] == ["ddnwpsub"]]
    devices = [line for line in drawn if line not in junctions and not line.startswith("*")]
    if not junctions:
        raise SpiceError(f"{WELLS} holds no n-well junction")
    if devices != [line for line in core if not line.startswith("*")]:
        raise SpiceError(f"{WELLS} and the simulated renpilot_core come from different layouts; "
                         "run make layout")
    lines, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "renpilot_core"]:
            inside = True
        elif inside and words[:1] == [".ends"]:
            lines.append("* n-well junctions of the drawn wells, from layout/wells.py")
            lines.extend(junctions)
            inside = False
        lines.append(line)
    return "\n".join(lines) + "\n"


def netlist(env):
    """The netlist's lines for a deck; an extracted core gets its n-well junctions."""
    path = Path(env["SIGNOFF_NETLIST"])
    text = path.read_text()
    if not holds_core(text) or not extracted_core(text):
        return f".include {path}"
    if not WELLS.is_file():
        raise SpiceError(f"{WELLS} is missing; run make layout")
    kit = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / DIODES
    return f".include {kit}\n" + with_wells(text, WELLS.read_text())


def deck(title, body, env, trim=False):
    """A whole deck: models, the listed cells, the unlisted top level, then the bench body."""
    parts = [
        f"* {title}",
        header(env["SIGNOFF_HEADER"], trim),
        netlist(env),
        f".include {ROOT / 'cells' / 'renpilot_analog.spice'}",
        body,
        ".end",
    ]
    return "\n".join(parts) + "\n"


TRANSIENT_OP = "Transient op started"


def run(name, text, folder):
    """Run one deck in `folder`; return the figures it printed. Any ngspice error raises."""
    folder = Path(folder)
    folder.mkdir(parents=True, exist_ok=True)
    spiceinit(folder)
    path = folder / f"{name}.sp"
    path.write_text(text)
    log = folder / f"{name}.log"
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path.name], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    output = log.read_text(errors="replace")
    for line in output.splitlines():
        if FAILURES.search(line) and not line.lower().lstrip().startswith("warning"):
            raise SpiceError(f"{name}: {line.strip()} (see {log})")
    if result.returncode != 0:
        raise SpiceError(f"{name}: ngspice exit {result.returncode} (see {log})")
    figures = {}
    for line in output.splitlines():
        match = FIGURE.match(line.strip())
        if match:
            figures[match.group(1)] = float(match.group(2))
    return figures


def newton_op(folder, name):
    """True when the operating point of run `name` was found by Newton, gmin or source stepping,
    False when ngspice fell back to a transient op, which is not shown to be DC."""
    log = Path(folder) / f"{name}.log"
    try:
        return TRANSIENT_OP not in log.read_text(errors="replace")
    except OSError as error:
        raise SpiceError(f"{log}: {error}") from error


def read_raw(path):
    """Every point of an ASCII raw file, as (names, rows); one row a point."""
    try:
        lines = Path(path).read_text().splitlines()
        start = lines.index("Variables:")
        values = lines.index("Values:")
    except (OSError, ValueError) as error:
        raise SpiceError(f"{path}: not an ASCII raw file ({error})") from error
    names = []
    for line in lines[start + 1:values]:
        fields = line.split()
        if len(fields) < 3:
            raise SpiceError(f"{path}: unreadable variable line {line!r}")
        names.append(fields[1])
    numbers = []
    for line in lines[values + 1:]:
        fields = line.split()
        if fields:
            try:
                numbers.append(float(fields[-1]))
            except ValueError as error:
                raise SpiceError(f"{path}: unreadable value {line!r}") from error
    if not names or len(numbers) < len(names) or len(numbers) % len(names):
        raise SpiceError(f"{path}: {len(numbers)} values for {len(names)} variables")
    rows = [numbers[index:index + len(names)] for index in range(0, len(numbers), len(names))]
    return names, rows


def last_point(path):
    """Node voltages at the last point of an ASCII raw file, by name."""
    names, rows = read_raw(path)
    last = dict(zip(names, rows[-1]))
    if any(value != value for value in last.values()):
        raise SpiceError(f"{path}: not a number in the last point")
    return last


def circuit_nodes(names):
    """The circuit's node voltages among a raw file's names; device-internal nodes are left out."""
    return [name for name in names
            if name.startswith("v(") and "#" not in name and not name.startswith("v(n.")]


def drift(path, skip=()):
    """Largest change of any circuit node over the points of a raw file, with that node's name.

    `skip` names nets (as capacitor_only_nets gives them) whose change is not judged.
    """
    names, rows = read_raw(path)
    if len(rows) < 2:
        raise SpiceError(f"{path}: fewer than two points to judge a drift")
    skipped = {f"v({net})" for net in skip}
    worst = (0.0, "")
    for name in circuit_nodes(names):
        if name in skipped:
            continue
        column = names.index(name)
        values = [row[column] for row in rows]
        if any(value != value for value in values):
            raise SpiceError(f"{path}: not a number in {name}")
        change = max(values) - min(values)
        if change > worst[0]:
            worst = (change, name)
    return worst


# kit subcircuits that hold only a capacitor between their pins (cap_cmim: 55 mOhm in series)
CAPACITOR_CELLS = {"cap_cmim"}
GROUND = {"0", "gnd"}
INLINE_COMMENT = re.compile(r"\s[$;]")


def deck_lines(text, kit, seen=()):
    """The element and dot lines of a deck, with continuations joined, comments and control
    blocks removed, and the project's own .include files read in; the kit's are not."""
    joined = []
    for raw in text.splitlines():
        line = INLINE_COMMENT.split(raw)[0].rstrip()
        if not line.strip() or line.lstrip().startswith("*"):
            continue
        if line.lstrip().startswith("+"):
            if not joined:
                raise SpiceError(f"continuation with no line before it: {raw!r}")
            joined[-1] += " " + line.lstrip()[1:]
        else:
            joined.append(line.strip())
    lines, control = [], False
    for line in joined:
        words = line.split()
        head = words[0].lower()
        if head == ".control":
            control = True
        elif head == ".endc":
            control = False
        elif control:
            continue
        elif head in (".include", ".inc"):
            if len(words) != 2:
                raise SpiceError(f"unreadable include {line!r}")
            path = Path(words[1].strip("'\""))
            if kit in path.parents:
                continue
            if path in seen:
                raise SpiceError(f"{path} includes itself")
            try:
                included = path.read_text()
            except OSError as error:
                raise SpiceError(f"{path}: {error}") from error
            lines.extend(deck_lines(included, kit, seen + (path,)))
        else:
            lines.append(line.lower())
    return lines


def capacitor_only_nets(text, kit=None):
    """Nets of a deck that touch nothing but capacitor plates, by their ngspice names.

    Such a net has no DC path: gmin alone sets its level, and that level moves no other net
    (the plate of a capacitor whose other contact is open). A kit subcircuit other than
    cap_cmim counts as conducting between all its pins, and an element other than a
    capacitor as conducting at every word before its first parameter, so a net is never
    counted as floating for a word read too few.
    """
    kit = Path(kit or os.environ.get("PDK_ROOT", "/opt/pdk"))
    cells, top, inside, glob = {}, [], None, set(GROUND)
    for line in deck_lines(text, kit):
        words = line.split()
        if words[0] == ".subckt":
            if inside is not None:
                raise SpiceError(f"{words[1] if len(words) > 1 else '?'} is defined inside {inside}")
            if len(words) < 2:
                raise SpiceError(f"unreadable subcircuit line {line!r}")
            inside = words[1]
            ports = []
            for word in words[2:]:
                if "=" in word or word == "params:":
                    break
                ports.append(word)
            cells[inside] = (ports, [])
        elif words[0] == ".ends":
            if inside is None:
                raise SpiceError(".ends with no subcircuit open")
            inside = None
        elif words[0] == ".global":
            glob.update(words[1:])
        elif words[0].startswith("."):
            continue
        elif inside is not None:
            cells[inside][1].append(words)
        else:
            top.append(words)
    if inside is not None:
        raise SpiceError(f"{inside} has no .ends")

    plates, conducting = set(), set()

    def expand(lines, prefix, ports, stack):
        def net(name):
            return name if name in glob else ports.get(name, prefix + name)

        for words in lines:
            nodes = []
            for word in words[1:]:
                if "=" in word or word == "params:":
                    break
                nodes.append(word.strip("[]"))
            kind = words[0][0]
            if kind == "c":
                if len(nodes) < 2:
                    raise SpiceError(f"capacitor with fewer than two nodes: {' '.join(words)!r}")
                plates.update(net(name) for name in nodes[:2])
            elif kind == "x":
                if len(nodes) < 2:
                    raise SpiceError(f"unreadable instance line {' '.join(words)!r}")
                cell, pins = nodes[-1], [net(name) for name in nodes[:-1]]
                if cell in cells:
                    own = cells[cell][0]
                    if len(own) != len(pins):
                        raise SpiceError(f"{words[0]} gives {len(pins)} pins to {cell}, "
                                         f"which has {len(own)}")
                    if cell in stack:
                        raise SpiceError(f"{cell} calls itself")
                    expand(cells[cell][1], f"{prefix}{words[0]}.", dict(zip(own, pins)),
                           stack + (cell,))
                elif cell in CAPACITOR_CELLS:
                    plates.update(pins)
                else:
                    conducting.update(pins)
            else:
                conducting.update(net(name) for name in nodes if name)

    expand(top, "", {}, ())
    return plates - conducting - glob


def nodeset(state):
    """A .nodeset line for every circuit node of a state; device-internal nodes are left out."""
    nodes = [f"{name}={state[name]:.6g}" for name in sorted(circuit_nodes(state))]
    if not nodes:
        raise SpiceError("no node voltages to set")
    return ".nodeset " + " ".join(nodes)


def state_of(line):
    """Node voltages by name from a .nodeset line, as nodeset writes it."""
    words = line.split()
    if words[:1] != [".nodeset"] or len(words) < 2:
        raise SpiceError(f"not a .nodeset line: {line[:60]!r}")
    state = {}
    for word in words[1:]:
        name, equals, value = word.partition("=")
        try:
            state[name] = float(value)
        except ValueError as error:
            raise SpiceError(f"unreadable .nodeset entry {word!r}") from error
        if not equals or not name.startswith("v("):
            raise SpiceError(f"unreadable .nodeset entry {word!r}")
    return state


def core_block(text):
    """The lines of the renpilot_core subcircuit in a netlist."""
    block, inside = [], False
    for line in text.splitlines():
        words = line.split()
        if words[:2] == [".subckt", "renpilot_core"]:
            if inside or block:
                raise SpiceError("renpilot_core is defined twice")
            inside = True
        elif inside and words[:1] == [".ends"]:
            inside = False
        elif inside:
            block.append(line)
    if inside:
        raise SpiceError("renpilot_core has no .ends")
    if not block:
        raise SpiceError("the netlist holds no renpilot_core")
    return block


def holds_core(text):
    """True when the netlist defines renpilot_core; a block bench's netlist may not."""
    return any(line.split()[:2] == [".subckt", "renpilot_core"] for line in text.splitlines())


def extracted_core(text):
    """True when the netlist's renpilot_core is flat (extracted), False when it is the schematic."""
    calls = []
    for line in core_block(text):
        words = [word for word in line.split() if "=" not in word]
        if line[:1] in "xX" and len(words) > 1:
            calls.append(words[-1])
    own = [name for name in calls if name.startswith("renpilot_")]
    devices = [name for name in calls if name.startswith(("sg13_", "cap_cmim", "rppd"))]
    if own:
        return False
    if not devices:
        raise SpiceError("renpilot_core holds neither its blocks nor devices")
    return True


def core_probe(name, extracted):
    """A net inside the core as the netlist names it: xcore.xota1.x1.g, or xcore.xota1_x1_g when flat."""
    head, _, tail = name.partition("xcore.")
    if not tail:
        return name
    return head + "xcore." + (tail.replace(".", "_") if extracted else tail)


def schematic_core_accepted():
    """Design runs only: RENPILOT_SCHEMATIC_CORE=1 lets the benches that bind the extracted core
    print their figures on the schematic core. Sign-off runs never set it."""
    return os.environ.get("RENPILOT_SCHEMATIC_CORE") == "1"


def report(figures, extracted, judged):
    """Print a bench's figures. Its rows bind the drawn core, so on the schematic core the
    figures go to the log and the bench fails, unless a design run accepts them."""
    if not extracted and not schematic_core_accepted():
        for name, value in figures.items():
            print(f"schematic core: {name} {value:.4g}", file=sys.stderr)
        fail(f"the netlist holds no extracted renpilot_core; {judged} is judged on the drawn core only")
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")


def fail(message):
    print(f"bench failed: {message}", file=sys.stderr)
    sys.exit(1)
