import re
import tomllib
from pathlib import Path
from typing import NamedTuple


class NetlistError(ValueError):
    pass


class Instance(NamedTuple):
    cell: str
    name: str
    module: str
    line: int
    pins: dict


class Token(NamedTuple):
    text: str
    kind: str
    line: int


# Attributes are skipped whole, strings and all. A character that fits no
# pattern ends the reading, so that a garbled line is never half read.
TOKEN = re.compile(r"""
    (?P<space>\s+)
  | (?P<comment>//[^\n]*|/\*.*?\*/)
  | (?P<attribute>\(\*(?:"[^"]*"|[^"])*?\*\))
  | (?P<name>\\\S+|[A-Za-z_][A-Za-z0-9_$]*)
  | (?P<number>[0-9]*'[bBoOdDhH][0-9a-fA-FxXzZ_?]+|[0-9]+)
  | (?P<mark>[()\[\]{},;.:=])
""", re.S | re.X)

DECLARATIONS = {"input", "output", "inout", "wire", "reg", "tri", "supply0", "supply1"}
EXPRESSION = {"name", "number", "[", "]", ":", "{", "}", ","}


def tokens(text, path):
    found = []
    at = 0
    line = 1
    while at < len(text):
        match = TOKEN.match(text, at)
        if match is None:
            raise NetlistError(f"{path}:{line}: cannot read {text[at:].splitlines()[0]!r}")
        if match.lastgroup in ("name", "number"):
            found.append(Token(match.group(), match.lastgroup, line))
        elif match.lastgroup == "mark":
            found.append(Token(match.group(), match.group(), line))
        line += match.group().count("\n")
        at = match.end()
    return found


def statement(found, at, path):
    """The tokens from at up to the next semicolon, which is not included."""
    end = at
    while end < len(found) and found[end].kind != ";":
        end += 1
    if end == len(found):
        raise NetlistError(f"{path}:{found[at].line}: statement has no semicolon")
    return found[at:end], end + 1


def expression(part, path, what):
    for token in part:
        if token.kind not in EXPRESSION:
            raise NetlistError(f"{path}:{token.line}: {what} holds {token.text!r}")


def closing(part, at, path):
    """The index of the parenthesis that closes the one at part[at]."""
    depth = 0
    for k in range(at, len(part)):
        depth += {"(": 1, ")": -1}.get(part[k].kind, 0)
        if depth == 0:
            return k
    raise NetlistError(f"{path}:{part[at].line}: parenthesis is not closed")


def connections(part, path, name):
    """The named connections between an instance's parentheses, pin by pin.

    Ordered connections are checked and give no pins.
    """
    pins = {}
    if not part or part[0].kind != ".":
        expression(part, path, f"instance {name}")
        return pins
    at = 0
    while at < len(part):
        if part[at].kind != "." or at + 2 >= len(part) or part[at + 1].kind != "name" or part[at + 2].kind != "(":
            raise NetlistError(f"{path}:{part[at].line}: instance {name} has a connection that cannot be read")
        end = closing(part, at + 2, path)
        expression(part[at + 3:end], path, f"pin {part[at + 1].text} of instance {name}")
        if part[at + 1].text in pins:
            raise NetlistError(f"{path}:{part[at].line}: instance {name} connects pin {part[at + 1].text} twice")
        pins[part[at + 1].text] = "".join(token.text for token in part[at + 3:end])
        at = end + 1
        if at < len(part):
            if part[at].kind != "," or at + 1 == len(part):
                raise NetlistError(f"{path}:{part[at].line}: instance {name} has a connection that cannot be read")
            at += 1
    return pins


def read_instances(path):
    """Every cell instance of a structural Verilog netlist, in file order.

    Raises NetlistError on any statement that is not a module header, a
    declaration, an assign or an instance, and OSError on a file that cannot
    be opened.
    """
    path = Path(path)
    found = tokens(path.read_text(), path)
    instances = []
    modules = 0
    module = None
    at = 0
    while at < len(found):
        head = found[at]
        if head.text == "endmodule":
            if module is None:
                raise NetlistError(f"{path}:{head.line}: endmodule outside a module")
            module = None
            at += 1
            continue
        part, at = statement(found, at, path)

        if head.text == "module":
            if module is not None:
                raise NetlistError(f"{path}:{head.line}: module {module} is not ended")
            if len(part) < 2 or part[1].kind != "name":
                raise NetlistError(f"{path}:{head.line}: module has no name")
            if len(part) > 2 and (part[2].kind != "(" or closing(part, 2, path) != len(part) - 1):
                raise NetlistError(f"{path}:{head.line}: module {part[1].text} has a port list that cannot be read")
            expression(part[3:-1], path, f"port list of module {part[1].text}")
            module = part[1].text
            modules += 1
            continue

        if module is None:
            raise NetlistError(f"{path}:{head.line}: statement outside a module")

        if head.text in DECLARATIONS:
            expression(part[1:], path, f"declaration {head.text}")
        elif head.text == "assign":
            equals = [k for k, token in enumerate(part) if token.kind == "="]
            if len(equals) != 1:
                raise NetlistError(f"{path}:{head.line}: assign cannot be read")
            expression(part[1:equals[0]] + part[equals[0] + 1:], path, "assign")
        else:
            if len(part) < 4 or head.kind != "name" or part[1].kind != "name" or part[2].kind != "(" \
                    or closing(part, 2, path) != len(part) - 1:
                raise NetlistError(f"{path}:{head.line}: statement cannot be read as an instance")
            pins = connections(part[3:-1], path, part[1].text)
            instances.append(Instance(head.text, part[1].text, module, head.line, pins))

    if module is not None:
        raise NetlistError(f"{path}: module {module} is not ended")
    if modules == 0:
        raise NetlistError(f"{path}: no module")
    return instances


def library_cells(path):
    """The cell list of a sign-off configuration's [library] table."""
    with open(path, "rb") as source:
        cells = tomllib.load(source).get("library", {}).get("cells")
    if not cells or not all(isinstance(cell, str) for cell in cells):
        raise NetlistError(f"{path}: [library] cells is missing or not a list of names")
    return cells


def foreign_instances(instances, cells):
    """The instances of cells that are not in the library's list."""
    known = set(cells)
    return [instance for instance in instances if instance.cell not in known]


def net_pins(instances, net):
    """Every instance pin connected to a net, as (instance, pin)."""
    return [(instance, pin) for instance in instances for pin, connected in instance.pins.items() if connected == net]


def output_stage(instances, port, driver_input="A"):
    """The cell that drives an output port and the cell pin that feeds its input.

    The port's net must join only the driver, and the driver's input net only
    the driver and one other pin, so a second load or a buffer on either net
    raises NetlistError.
    """
    at_port = net_pins(instances, port)
    if len(at_port) != 1:
        raise NetlistError(f"port {port} joins {len(at_port)} cell pins, not one")
    driver = at_port[0][0]
    feed = driver.pins.get(driver_input)
    if feed is None:
        raise NetlistError(f"{driver.name} driving port {port} has no pin {driver_input}")
    others = [(instance, pin) for instance, pin in net_pins(instances, feed) if instance is not driver]
    if len(others) != 1:
        raise NetlistError(f"net {feed} into {driver.name} joins {len(others)} other cell pins, not one")
    source, pin = others[0]
    return driver.cell, driver.name, source.cell, pin
