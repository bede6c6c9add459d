import re
from pathlib import Path


class RoutedError(Exception):
    pass


# DEF
def def_units(text):
    match = re.search(r"^\s*UNITS\s+DISTANCE\s+MICRONS\s+(\d+)\s*;", text, re.M)
    if not match:
        raise RoutedError("the DEF has no UNITS DISTANCE MICRONS line")
    return int(match.group(1))


def def_die(text):
    """(x0, y0, x1, y1) of the die in microns."""
    units = def_units(text)
    match = re.search(r"^\s*DIEAREA\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s*;", text, re.M)
    if not match:
        raise RoutedError("the DEF has no two-corner DIEAREA")
    return tuple(int(value) / units for value in match.groups())


def def_section(text, name):
    match = re.search(rf"^\s*{name}\s+(\d+)\s*;(.*?)^\s*END\s+{name}\b", text, re.M | re.S)
    if not match:
        raise RoutedError(f"the DEF has no {name} section")
    return int(match.group(1)), match.group(2)


def def_pins(text):
    """Every pin by name: its use, and the layer, placed centre and size of its first port shape, in microns."""
    units = def_units(text)
    count, body = def_section(text, "PINS")
    pins = {}
    for entry in re.split(r"^\s*-\s+", body, flags=re.M)[1:]:
        name = entry.split()[0]
        use = re.search(r"\+\s*USE\s+(\w+)", entry)
        shape = re.search(r"\+\s*LAYER\s+(\S+)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry)
        place = re.search(r"\+\s*(?:FIXED|PLACED|COVER)\s+\(\s*(-?\d+)\s+(-?\d+)\s*\)", entry)
        if not (use and shape and place):
            raise RoutedError(f"pin {name} has no use, shape or place in the DEF")
        x0, y0, x1, y1 = (int(value) for value in shape.groups()[1:])
        pins[name] = {
            "use": use.group(1),
            "layer": shape.group(1),
            "x": (int(place.group(1)) + (x0 + x1) / 2) / units,
            "y": (int(place.group(2)) + (y0 + y1) / 2) / units,
            "size": ((x1 - x0) / units, (y1 - y0) / units),
        }
    if len(pins) != count:
        raise RoutedError(f"the DEF lists {count} pins and holds {len(pins)}")
    return pins


def def_special_nets(text):
    count, body = def_section(text, "SPECIALNETS")
    names = re.findall(r"^\s*-\s+(\S+)", body, re.M)
    if len(names) != count:
        raise RoutedError(f"the DEF lists {count} special nets and holds {len(names)}")
    return names


# PIN PLACES
def pin_plan(text):
    """The settings of the pin-place script: its `set NAME VALUE` lines, lists in braces split on spaces."""
    settings = {}
    for name, value in re.findall(r"^set\s+(\w+)\s+(\{[^}]*\}|\S+)", text, re.M):
        settings[name] = value[1:-1].split() if value.startswith("{") else value
    needed = ("pin_layer", "pin_pitch", "pin_first", "pin_size", "pins_east", "pins_west")
    missing = [name for name in needed if name not in settings]
    if missing:
        raise RoutedError(f"the pin-place script sets no {', '.join(missing)}")
    try:
        plan = {"layer": settings["pin_layer"], "pitch": float(settings["pin_pitch"]),
                "first": float(settings["pin_first"]), "size": tuple(float(v) for v in settings["pin_size"]),
                "east": settings["pins_east"], "west": settings["pins_west"]}
    except ValueError as error:
        raise RoutedError(f"the pin-place script has a setting that is not a number: {error}") from None
    if len(plan["size"]) != 2 or plan["pitch"] <= 0:
        raise RoutedError("the pin-place script needs a positive pitch and a pin size of two numbers")
    return plan


def pin_errors(pins, plan, die, tolerance=0.0005):
    """One line for every planned pin that is missing or off its place, layer or size."""
    x0, _, x1, _ = die
    width, height = plan["size"]
    errors = []
    for edge, x in (("east", x1 - width / 2), ("west", x0 + width / 2)):
        for index, name in enumerate(plan[edge]):
            want = (x, plan["first"] + index * plan["pitch"])
            pin = pins.get(name)
            if pin is None:
                errors.append(f"{name}: not in the DEF")
                continue
            if pin["layer"] != plan["layer"]:
                errors.append(f"{name}: on {pin['layer']}, planned on {plan['layer']}")
            if abs(pin["x"] - want[0]) > tolerance or abs(pin["y"] - want[1]) > tolerance:
                errors.append(f"{name}: at ({pin['x']:.3f}, {pin['y']:.3f}) um, planned at "
                              f"({want[0]:.3f}, {want[1]:.3f}) on the {edge} edge")
            if any(abs(have - planned) > tolerance for have, planned in zip(pin["size"], plan["size"])):
                errors.append(f"{name}: {pin['size'][0]:.3f} by {pin['size'][1]:.3f} um, planned "
                              f"{width:.3f} by {height:.3f}")
    signals = {name for name, pin in pins.items() if pin["use"] not in ("POWER", "GROUND")}
    for name in sorted(signals - set(plan["east"]) - set(plan["west"])):
        errors.append(f"{name}: a signal pin with no planned place")
    return errors


# SUPPLIES
def supply_errors(pins, special_nets, labels, power="VDDL", ground="VSS"):
    """One line for every way in which the block's supplies are not exactly `power` and `ground`."""
    errors = []
    powers = sorted(name for name, pin in pins.items() if pin["use"] == "POWER")
    grounds = sorted(name for name, pin in pins.items() if pin["use"] == "GROUND")
    if powers != [power]:
        errors.append(f"power pins are {powers or 'none'}, not {power}")
    if grounds != [ground]:
        errors.append(f"ground pins are {grounds or 'none'}, not {ground}")
    if sorted(special_nets) != sorted([power, ground]):
        errors.append(f"supply nets are {sorted(special_nets)}, not {power} and {ground}")
    for name in (power, ground):
        if name not in labels:
            errors.append(f"the GDS has no top-level label {name}")
    for name in sorted(set(labels) & {"VDD", "VPWR", "VGND", "VCC", "GND"}):
        errors.append(f"the GDS has a top-level label {name}")
    return errors


def gds_labels(path):
    """Text labels of the GDS's top cell itself."""
    import klayout.db as kdb

    layout = kdb.Layout()
    try:
        layout.read(str(path))
    except RuntimeError as error:
        raise RoutedError(f"can't read {path}: {error}") from None
    tops = layout.top_cells()
    if len(tops) != 1:
        raise RoutedError(f"{path} has {len(tops)} top cells")
    labels = set()
    for layer in layout.layer_indexes():
        for shape in tops[0].shapes(layer).each(kdb.Shapes.STexts):
            labels.add(shape.text_string)
    return labels


# OUTPUT CELLS
OUTPUT_PINS = {"X", "Y", "Q", "Q_N", "GCLK", "HI", "LO", "COUT", "SUM"}


def netlist_drivers(text, ports):
    """The kit cell that drives each named port in a flat gate-level Verilog netlist."""
    drivers = {}
    for cell, instance, body in re.findall(r"^\s*(sky130_fd_sc_\w+)\s+(\S+)\s*\((.*?)\);", text, re.M | re.S):
        for pin, net in re.findall(r"\.(\w+)\s*\(\s*([^()]*?)\s*\)", body):
            if pin in OUTPUT_PINS and net in ports:
                if net in drivers:
                    raise RoutedError(f"port {net} has two drivers")
                drivers[net] = cell
    missing = [port for port in ports if port not in drivers]
    if missing:
        raise RoutedError(f"no kit cell drives {', '.join(missing)} in the netlist")
    return drivers


def wrapper_drivers(text, subckt, ports):
    """The kit cell whose last node is each named port, inside one subcircuit of a SPICE netlist."""
    match = re.search(rf"^\.subckt\s+{subckt}\b(.*?)^\.ends", text, re.M | re.S | re.I)
    if not match:
        raise RoutedError(f"no subcircuit {subckt}")
    lines = re.sub(r"\n\+", " ", match.group(1)).splitlines()
    drivers = {}
    for line in lines:
        words = line.split()
        if len(words) >= 3 and words[0][0] in "xX" and words[-1].startswith("sky130_fd_sc_"):
            if words[-2] in ports:
                drivers[words[-2]] = words[-1]
    missing = [port for port in ports if port not in drivers]
    if missing:
        raise RoutedError(f"no kit cell drives {', '.join(missing)} in {subckt}")
    return drivers


def bus_to_spice(name):
    """CODE_Q[3] as the wrapper spells it, CODE_Q3."""
    return re.sub(r"\[(\d+)\]$", r"\1", name)


def read(path):
    path = Path(path)
    if not path.is_file() or path.stat().st_size == 0:
        raise RoutedError(f"missing or empty {path}")
    return path.read_text()
