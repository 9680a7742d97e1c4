# ----------------------------------------------------------------------------
# wiring.py  cascade order and bits, read from the top netlist
# ----------------------------------------------------------------------------
"""The RF path of skydsa_rf is followed net by net from RFIN to RFOUT, each cell entered
at A and left at B. A cell's bit is that of the dsa_drv whose EN or ENB drives its EN pin,
and a cell driven from ENB is inverted, its state being 1 - bit."""
import re
from collections import namedtuple
from pathlib import Path

from . import BITS, MeasureError
from .names import ROOT

TOP = ROOT / "spice" / "skydsa.sp"
RF = "skydsa_rf"
DRIVER = "dsa_drv"
CELL_PREFIX = "dsa_att"
INPUT, OUTPUT = "rfin", "rfout"

Stage = namedtuple("Stage", "name bit inverted instance pins")
Subcircuit = namedtuple("Subcircuit", "name pins lines path")
Instance = namedtuple("Instance", "name cell nets line")


# ---- netlist text -----------------------------------------------------------

def logical_lines(path):
    """Lines without comments, continuations joined, as (line number, words)."""
    lines = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        text = re.split(r"(?:^|\s)[$;]", raw, maxsplit=1)[0]
        words = text.split()
        if not words or words[0].startswith("*"):
            continue
        if words[0].startswith("+"):
            if not lines:
                raise MeasureError(f"{path}:{number}: a continuation line with nothing to continue")
            rest = [words[0][1:]] if words[0] != "+" else []
            lines[-1][1].extend(rest + words[1:])
            continue
        lines.append((number, words))
    return lines


def included(path, words, number):
    target = words[1].strip("\"'") if len(words) > 1 else ""
    if not target:
        raise MeasureError(f"{path}:{number}: an include without a file")
    found = Path(path).parent / target
    if not found.is_file():
        raise MeasureError(f"{path}:{number}: included file {target} not found")
    return found.resolve()


def subcircuits(path, found=None, read=None):
    """Every subcircuit of a netlist and of the files that it includes, by lower-case name."""
    path = Path(path).resolve()
    found = {} if found is None else found
    read = set() if read is None else read
    if path in read:
        return found
    if not path.is_file():
        raise MeasureError(f"{path}: no such netlist")
    read.add(path)
    current = None
    for number, words in logical_lines(path):
        keyword = words[0].lower()
        if keyword in (".include", ".inc"):
            subcircuits(included(path, words, number), found, read)
        elif keyword == ".subckt":
            if current is not None:
                raise MeasureError(f"{path}:{number}: .subckt inside {current.name}, which is not closed")
            if len(words) < 2:
                raise MeasureError(f"{path}:{number}: a .subckt without a name")
            name = words[1].lower()
            pins = [word.lower() for word in words[2:] if "=" not in word and word.lower() != "params:"]
            if name in found:
                raise MeasureError(f"{path}:{number}: {name} is defined again, first in {found[name].path}")
            current = Subcircuit(name, pins, [], path)
        elif keyword == ".ends":
            if current is None:
                raise MeasureError(f"{path}:{number}: .ends without a .subckt")
            found[current.name] = current
            current = None
        elif current is not None:
            current.lines.append((number, words))
    if current is not None:
        raise MeasureError(f"{path}: {current.name} has no .ends")
    return found


def instances(subcircuit):
    """The X instances of a subcircuit, parameters dropped."""
    found, names = [], set()
    for number, words in subcircuit.lines:
        if not words[0].lower().startswith("x"):
            continue
        nodes = [word for word in words if "=" not in word and word.lower() != "params:"]
        if len(nodes) < 2:
            raise MeasureError(f"{subcircuit.path}:{number}: {words[0]} names no subcircuit")
        name = nodes[0].lower()
        if name in names:
            raise MeasureError(f"{subcircuit.path}:{number}: {nodes[0]} is named twice in {subcircuit.name}")
        names.add(name)
        found.append(Instance(nodes[0], nodes[-1].lower(), [node.lower() for node in nodes[1:-1]], number))
    return found


def connect(instance, definitions, where):
    """An instance's nets by the pin names of its subcircuit."""
    definition = definitions.get(instance.cell)
    if definition is None:
        raise MeasureError(f"{where}:{instance.line}: {instance.name} is a {instance.cell}, which no .subckt defines")
    if len(instance.nets) != len(definition.pins):
        raise MeasureError(f"{where}:{instance.line}: {instance.name} has {len(instance.nets)} nodes, "
                           f"{instance.cell} has {len(definition.pins)} pins ({' '.join(definition.pins)})")
    return dict(zip(definition.pins, instance.nets))


# ---- RF path ------------------------------------------------------------------

def rf_path(cells, nets_of, top):
    """The cells in order from RFIN to RFOUT."""
    touching = {}
    for cell in cells:
        for pin in ("a", "b"):
            touching.setdefault(nets_of[cell.name][pin], []).append((cell, pin))
    order, net, arrived = [], INPUT, None
    while True:
        onward = [(cell, pin) for cell, pin in touching.get(net, []) if (cell, pin) != arrived]
        after = f"after {arrived[0].name}" if arrived else "at the input"
        if net == OUTPUT:
            if onward:
                raise MeasureError(f"{top}: {', '.join(cell.name for cell, _ in onward)} also on {OUTPUT.upper()}")
            break
        if not onward:
            raise MeasureError(f"{top}: the RF path breaks at net {net} {after}: no cell continues from it")
        if len(onward) > 1:
            raise MeasureError(f"{top}: the RF path branches at net {net} {after}, into "
                               f"{' and '.join(f'{cell.name} pin {pin.upper()}' for cell, pin in onward)}")
        cell, pin = onward[0]
        if pin != "a":
            raise MeasureError(f"{top}: {cell.name} is turned round: its B pin faces {INPUT.upper()} on net {net}")
        if cell in order:
            raise MeasureError(f"{top}: the RF path runs into {cell.name} a second time")
        order.append(cell)
        net, arrived = nets_of[cell.name]["b"], (cell, "b")
    aside = [cell.name for cell in cells if cell not in order]
    if aside:
        raise MeasureError(f"{top}: {', '.join(aside)} not on the RF path from {INPUT.upper()} to {OUTPUT.upper()}")
    return order


def drivers_by_net(drivers, nets_of, ports, top):
    """(driver, bit, output pin) of every net that a dsa_drv drives."""
    driving = {}
    for driver in drivers:
        nets = nets_of[driver.name]
        found = re.fullmatch(r"b(\d+)", nets["d"])
        if not found or nets["d"] not in ports or int(found[1]) >= BITS:
            raise MeasureError(f"{top}: D of {driver.name} is on net {nets['d']}, not a port B0 to B{BITS - 1}")
        for pin in ("en", "enb"):
            net = nets[pin]
            if net in driving:
                raise MeasureError(f"{top}: net {net} is driven by both {driving[net][0].name} and {driver.name}")
            driving[net] = (driver, int(found[1]), pin)
    return driving


def stage(cell, nets, driving, top):
    if "en" not in nets:
        raise MeasureError(f"{top}: {cell.cell} has no EN pin")
    if nets["en"] not in driving:
        raise MeasureError(f"{top}: EN of {cell.name} is on net {nets['en']}, which no {DRIVER} drives")
    driver, bit, pin = driving[nets["en"]]
    if "enb" in nets:
        other = driving.get(nets["enb"])
        if other is None:
            raise MeasureError(f"{top}: ENB of {cell.name} is on net {nets['enb']}, which no {DRIVER} drives")
        if other[0] is not driver:
            raise MeasureError(f"{top}: {cell.name} takes EN from {driver.name} and ENB from {other[0].name}")
        if other[2] == pin:
            raise MeasureError(f"{top}: {cell.name} takes both EN and ENB from {pin.upper()} of {driver.name}")
    return Stage(cell.cell, bit, pin == "enb", cell.name, tuple(nets))


def cascade(path=TOP, top=RF):
    """The cells of the RF path as Stage records, RFIN first."""
    definitions = subcircuits(path)
    if top not in definitions:
        raise MeasureError(f"{path}: no .subckt {top}")
    subcircuit = definitions[top]
    for port in (INPUT, OUTPUT):
        if port not in subcircuit.pins:
            raise MeasureError(f"{path}: {top} has no port {port.upper()}")
    where = subcircuit.path
    placed = instances(subcircuit)
    cells = [instance for instance in placed if instance.cell.startswith(CELL_PREFIX)]
    drivers = [instance for instance in placed if instance.cell == DRIVER]
    nets_of = {instance.name: connect(instance, definitions, where) for instance in cells + drivers}

    # cell types and pins
    seen = {}
    for cell in cells:
        if cell.cell in seen:
            raise MeasureError(f"{where}: {cell.cell} is placed twice, as {seen[cell.cell]} and {cell.name}")
        seen[cell.cell] = cell.name
        missing = [pin.upper() for pin in ("a", "b") if pin not in nets_of[cell.name]]
        if missing:
            raise MeasureError(f"{where}: {cell.cell} has no pin {' or '.join(missing)}")
    if len(cells) != BITS:
        raise MeasureError(f"{where}: {top} holds {len(cells)} {CELL_PREFIX} cells, not {BITS}")
    for name in ("d", "en", "enb"):
        if drivers and name not in nets_of[drivers[0].name]:
            raise MeasureError(f"{where}: {DRIVER} has no pin {name.upper()}")

    # path, then bits
    order = rf_path(cells, nets_of, where)
    rf_nets = {nets_of[cell.name][pin] for cell in order for pin in ("a", "b")}
    on_path = {cell.line for cell in order}
    for number, words in subcircuit.lines:
        if number in on_path:
            continue
        touched = rf_nets.intersection(word.lower() for word in words[1:])
        if touched:
            raise MeasureError(f"{where}:{number}: {words[0]} is also on RF net {', '.join(sorted(touched))}, "
                               f"which the cascade of cells does not hold")
    driving = drivers_by_net(drivers, nets_of, subcircuit.pins, where)
    stages = [stage(cell, nets_of[cell.name], driving, where) for cell in order]
    taken = {}
    for item in stages:
        if item.bit in taken:
            raise MeasureError(f"{where}: bit {item.bit} drives both {taken[item.bit]} and {item.instance}")
        taken[item.bit] = item.instance
    return tuple(stages)


def describe(stages):
    return ", ".join(f"{item.name} (bit {item.bit}{', inverted' if item.inverted else ''})" for item in stages)
