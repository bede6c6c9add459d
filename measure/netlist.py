import os
import re
from dataclasses import dataclass, field
from pathlib import Path

from . import MeasureError

KIT_DEVICE = "sky130_fd_pr__"
KIT_STANDARD_CELL = "sky130_fd_sc_"
LOW_VOLTAGE_MOS = re.compile(r"^sky130_fd_pr__\w*[np]fet_01v8\w*$")
GROUND = {"0", "gnd"}
DEEPEST_HIERARCHY = 64


def standard_cell_library():
    root = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / os.environ.get("PDK", "sky130A")
    return root / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"


def is_kit_model_file(path):
    # The kit's model decks define the sky130_fd_pr__ subcircuits, which are leaves here, so they are
    # not read at all: they are large and hold no instance of ours.
    return "libs.tech" in Path(path).parts


@dataclass
class Instance:
    name: str
    nodes: list
    subckt: str
    where: str


@dataclass
class Subckt:
    name: str
    ports: list
    instances: list = field(default_factory=list)
    where: str = ""


@dataclass
class Device:
    path: str
    model: str
    terminals: tuple  # flat node names of d, g, s, b
    where: str


# PARSING

def strip_comment(text):
    quote = None
    for index, char in enumerate(text):
        if quote:
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
        elif char == ";":
            return text[:index]
        elif char == "$" and (index == 0 or text[index - 1] in " \t") and text[index + 1:index + 2] in ("", " ", "\t"):
            return text[:index]
    return text


def tokens(text):
    text = re.sub(r"\s*=\s*", "=", text.strip())
    found, current, depth, quote = [], "", 0, None
    for char in text:
        if quote:
            current += char
            if char == quote:
                quote = None
        elif char in "'\"":
            quote = char
            current += char
        elif char == "{":
            depth += 1
            current += char
        elif char == "}":
            depth -= 1
            current += char
        elif char in " \t," and depth == 0:
            if current:
                found.append(current)
            current = ""
        else:
            current += char
    if current:
        found.append(current)
    return found


def logical_lines(path, skip_title):
    """(text, where) for each line with its + continuations joined and comments removed."""
    try:
        raw_lines = Path(path).read_text(errors="replace").splitlines()
    except OSError as error:
        raise MeasureError(f"netlist {path} can't be read: {error.strerror}") from error
    if skip_title and raw_lines:
        raw_lines = raw_lines[1:]

    joined = []
    for number, line in enumerate(raw_lines, start=2 if skip_title else 1):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        stripped = strip_comment(stripped).strip()
        if stripped.startswith("+"):
            if not joined:
                raise MeasureError(f"{path}:{number}: continuation with no line before it")
            joined[-1][0] += " " + stripped[1:]
        elif stripped:
            joined.append([stripped, f"{path}:{number}"])
    return [(text, where) for text, where in joined]


class Netlist:
    """Subcircuits and top-level instances of a deck and everything that it includes."""

    def __init__(self, skip=()):
        self.skip = {Path(path).resolve() for path in skip}
        self.subckts = {}
        self.top = []
        self.globals = set(GROUND)
        self.standard_cells = None
        self.read_files = []

    def read(self, path, title=False, section=None):
        path = Path(path)
        if not path.is_file():
            raise MeasureError(f"netlist {path} does not exist")
        self.read_files.append(path)
        stack = []  # subcircuits being defined, innermost last
        in_control = False
        in_section = section is None
        skipping_section = False

        for text, where in logical_lines(path, title):
            words = tokens(text)
            keyword = words[0].lower()

            if in_control:
                in_control = keyword != ".endc"
                continue
            if keyword == ".control":
                in_control = True
                continue

            if keyword == ".lib" and len(words) == 2:
                name = words[1].lower()
                if section is not None:
                    in_section = name == section.lower()
                else:
                    skipping_section = True
                continue
            if keyword == ".endl":
                in_section = section is None
                skipping_section = False
                continue
            if not in_section or skipping_section:
                continue

            if keyword == ".end":
                break
            if keyword in (".include", ".inc"):
                self.read_include(path, self.unquote(words, where), None)
            elif keyword == ".lib":
                self.read_include(path, self.unquote(words, where), words[2] if len(words) > 2 else None)
            elif keyword == ".subckt":
                stack.append(self.subckt_card(words, where))
            elif keyword == ".ends":
                if not stack:
                    raise MeasureError(f"{where}: .ends with no .subckt")
                definition = stack.pop()
                self.subckts[definition.name] = definition
            elif keyword == ".global":
                self.globals.update(word.lower() for word in words[1:])
            elif keyword.startswith("x"):
                instance = self.instance_card(words, where)
                (stack[-1].instances if stack else self.top).append(instance)

        if stack:
            raise MeasureError(f"{path}: .subckt {stack[-1].name} has no .ends")
        return self

    @staticmethod
    def unquote(words, where):
        if len(words) < 2:
            raise MeasureError(f"{where}: {words[0]} names no file")
        return words[1].strip("'\"")

    def read_include(self, parent, name, section):
        name = os.path.expanduser(os.path.expandvars(name))  # as ngspice does: .include $PDK_ROOT/...
        candidates = [Path(name)] if Path(name).is_absolute() else [parent.parent / name, Path.cwd() / name]
        if any(candidate.resolve() in self.skip for candidate in candidates):
            return
        for candidate in candidates:
            if candidate.is_file():
                if not is_kit_model_file(candidate.resolve()):
                    self.read(candidate, section=section)
                return
        raise MeasureError(f"{parent}: included file {name} does not exist")

    @staticmethod
    def subckt_card(words, where):
        if len(words) < 2:
            raise MeasureError(f"{where}: .subckt has no name")
        ports = []
        for word in words[2:]:
            if "=" in word or word.lower() == "params:":
                break
            ports.append(word.lower())
        return Subckt(words[1].lower(), ports, where=where)

    @staticmethod
    def instance_card(words, where):
        positional = []
        for word in words[1:]:
            if "=" in word or word.lower() == "params:":
                break
            positional.append(word.lower())
        if not positional:
            raise MeasureError(f"{where}: instance {words[0]} names no subcircuit")
        return Instance(words[0].lower(), positional[:-1], positional[-1], where)

    def definition(self, name, where):
        if name in self.subckts:
            return self.subckts[name]
        if name.startswith(KIT_STANDARD_CELL):
            if self.standard_cells is None:
                library = Netlist().read(standard_cell_library())
                self.standard_cells = library.subckts
            if name in self.standard_cells:
                return self.standard_cells[name]
        raise MeasureError(f"{where}: subcircuit {name} is not defined")

    # FLATTENING

    def devices(self, select=LOW_VOLTAGE_MOS.match):
        """Every kit device whose subcircuit name passes select, with flat ngspice node names."""
        found = []
        self.walk(self.top, "", {}, select, found, 0)
        return found

    def walk(self, instances, prefix, ports, select, found, depth):
        if depth > DEEPEST_HIERARCHY:
            raise MeasureError(f"hierarchy deeper than {DEEPEST_HIERARCHY} levels under {prefix} (a loop?)")
        for instance in instances:
            nodes = [self.flat_node(node, prefix, ports) for node in instance.nodes]
            path = prefix + instance.name
            if instance.subckt.startswith(KIT_DEVICE):
                if select(instance.subckt):
                    if len(nodes) < 4:
                        raise MeasureError(f"{instance.where}: {instance.name} has fewer than four terminals")
                    found.append(Device(path, instance.subckt, tuple(nodes[:4]), instance.where))
                continue
            definition = self.definition(instance.subckt, instance.where)
            if len(nodes) != len(definition.ports):
                raise MeasureError(f"{instance.where}: {instance.name} has {len(nodes)} nodes, "
                                   f"{definition.name} has {len(definition.ports)} ports")
            self.walk(definition.instances, path + ".", dict(zip(definition.ports, nodes)), select, found,
                      depth + 1)

    def flat_node(self, node, prefix, ports):
        if node in self.globals:
            return "0" if node in GROUND else node
        if node in ports:
            return ports[node]
        return prefix + node
