"""The xhigh_po body coefficient that ngspice drops, read from the kit and put back as a length scale."""

import math
import os
import re
from pathlib import Path

SHEET = "sw_sky130_fd_pr__res_xhigh_po_rs"
LENGTH_OFFSET = 0.0592
NOMINAL = 25.0
XHIGH_PO = re.compile(r"sky130_fd_pr__res_xhigh_po(?:_\w+)?", re.IGNORECASE)
UNSIGNED = r"(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"
NUMBER = r"[-+]?" + UNSIGNED
RANDOM = {"gauss", "agauss", "unif", "aunif"}


class KitError(ValueError):
    """Kit text or a netlist that the temperature step cannot read."""


def continuous():
    root = os.environ.get("PDK_ROOT")
    if not root or not Path(root, "sky130A").is_dir():
        raise KitError(f"PDK_ROOT ({root or 'unset'}) does not hold sky130A")
    return Path(root, "sky130A", "libs.tech", "combined", "continuous")


def kit_file(name):
    path = continuous() / name
    if not path.is_file():
        raise KitError(f"the kit has no {path}")
    return path.read_text()


# statements

def statements(text):
    """(physical line indices, text with comments cut) of each statement, '+' lines joined on."""
    found = []
    for index, line in enumerate(text.splitlines()):
        stripped = line.strip()
        if not stripped or stripped.startswith("*"):
            continue
        body = re.split(r";|\s\$", line, maxsplit=1)[0]
        if stripped.startswith("+"):
            if not found:
                raise KitError(f"line {index + 1} continues no statement: {stripped!r}")
            found[-1][0].append(index)
            found[-1][1].append(body.replace("+", " ", 1))
        else:
            found.append(([index], [body]))
    return [(indices, " ".join(bodies)) for indices, bodies in found]


def assignments(text, what):
    """{name: value text} of 'name = value' pairs that make up the whole text."""
    marks = list(re.finditer(r"(\w+)\s*=(?!=)", text))
    if not marks or text[:marks[0].start()].strip():
        raise KitError(f"{what}: {text.strip()!r} is not a list of name = value")
    found = {}
    for mark, after in zip(marks, marks[1:] + [None]):
        value = text[mark.end():after.start() if after else len(text)].strip()
        name = mark[1].lower()
        if not value or name in found:
            raise KitError(f"{what}: {name} is {'set twice' if name in found else 'empty'}")
        found[name] = value
    return found


# expressions

class Draw:
    """A random draw, which only a factor of exactly zero takes away."""


DRAW = Draw()


class Expression:
    """Numbers, names, + - * / and brackets, evaluated in a scope of name to value or expression text."""

    TOKEN = re.compile(rf"\s*(?:({UNSIGNED})|(\w+)|(\S))")

    def __init__(self, text, scope, seen=()):
        self.text, self.scope, self.seen = text, scope, seen
        self.tokens, position = [], 0
        while text[position:].strip():
            match = self.TOKEN.match(text, position)
            self.tokens.append(match.group(1, 2, 3))
            position = match.end()
        self.at = 0

    def fail(self, why):
        raise KitError(f"{self.text.strip()!r}: {why}")

    def peek(self):
        return self.tokens[self.at] if self.at < len(self.tokens) else (None, None, None)

    def take(self, symbol):
        found = next((part for part in self.peek() if part), None)
        if found != symbol:
            self.fail(f"expected {symbol!r}, not {'the end' if found is None else repr(found)}")
        self.at += 1

    def value(self):
        result = self.sum()
        if self.at != len(self.tokens):
            self.fail(f"unexpected {next(part for part in self.peek() if part)!r}")
        if result is DRAW:
            self.fail("a random draw is not switched off")
        return result

    def sum(self):
        result = self.product()
        while self.peek()[2] in ("+", "-"):
            sign = self.peek()[2]
            self.at += 1
            other = self.product()
            if DRAW in (result, other):
                self.fail("a random draw is not switched off")
            result = result + other if sign == "+" else result - other
        return result

    def product(self):
        result = self.unary()
        while self.peek()[2] in ("*", "/"):
            sign = self.peek()[2]
            self.at += 1
            other = self.unary()
            if sign == "*" and DRAW in (result, other):
                if result is other or (other if result is DRAW else result) != 0:
                    self.fail("a random draw is not switched off")
                result = 0.0
            elif sign == "/":
                if DRAW in (result, other):
                    self.fail("a random draw is not switched off")
                if other == 0:
                    self.fail("division by zero")
                result = result / other
            else:
                result = result * other
        return result

    def unary(self):
        sign = self.peek()[2]
        if sign in ("+", "-"):
            self.at += 1
            result = self.unary()
            return result if sign == "+" or result is DRAW else -result
        return self.primary()

    def primary(self):
        number, name, symbol = self.peek()
        self.at += 1
        if number:
            return float(number)
        if symbol in ("(", "{"):
            result = self.sum()
            self.take(")" if symbol == "(" else "}")
            return result
        if name:
            if self.peek()[2] == "(":
                return self.draw(name)
            return self.lookup(name.lower())
        self.fail("ends early" if symbol is None else f"unexpected {symbol!r}")

    def draw(self, name):
        if name.lower() not in RANDOM:
            self.fail(f"the function {name} is not read here")
        self.take("(")
        while True:
            if self.sum() is DRAW:
                self.fail("a random draw inside a random draw")
            if self.peek()[2] != ",":
                break
            self.at += 1
        self.take(")")
        return DRAW

    def lookup(self, name):
        if name in self.seen:
            self.fail(f"{name} is defined through itself")
        if name not in self.scope:
            self.fail(f"{name} is not defined")
        value = self.scope[name]
        if isinstance(value, str):
            return Expression(value, self.scope, self.seen + (name,)).value()
        return value


def evaluate(text, scope):
    value = Expression(text, {name.lower(): value for name, value in scope.items()}).value()
    if not math.isfinite(value):
        raise KitError(f"{text.strip()!r} is not finite")
    return value


# coefficients

def parameters(text, what):
    scope = {}
    for _, statement in statements(text):
        words = statement.split(None, 1)
        if words[0].lower() == ".param":
            scope.update(assignments(words[1] if len(words) > 1 else "", what))
    return scope


def sheet_resistance(header):
    """rs of the xhigh_po body (ohm) under a header that includes one of the kit's res parameter files."""
    names = []
    for _, statement in statements(header):
        words = statement.split()
        if words[0].lower() in (".include", ".inc") and len(words) > 1:
            name = Path(words[1].strip("'\"")).name
            if re.fullmatch(r"parameters_res_\w+\.spice", name):
                names.append(name)
    if len(names) != 1:
        raise KitError(f"the header includes {len(names) or 'no'} res parameter files, not one" + (f" ({', '.join(names)})" if names else ""))

    scope = parameters(header, "header")
    if "mc_pr_switch" not in scope:
        raise KitError("the header does not set MC_PR_SWITCH")
    if evaluate(scope["mc_pr_switch"], scope) != 0:
        raise KitError("the header turns process Monte Carlo on (MC_PR_SWITCH is not 0), so rs is a random draw")
    scope.update(parameters(kit_file(names[0]), names[0]))
    if SHEET not in scope:
        raise KitError(f"{names[0]} does not set {SHEET}")
    rs = evaluate(scope[SHEET], scope)
    if rs <= 0:
        raise KitError(f"{SHEET} is {rs:g}, not a positive sheet resistance")
    return rs


def body_coefficients(rs):
    """(tc1, tc2) of the kit's resbody model at the sheet resistance rs."""
    if not isinstance(rs, (int, float)) or not math.isfinite(rs) or rs <= 0:
        raise KitError(f"rs = {rs!r} is not a positive sheet resistance")
    models = [statement for _, statement in statements(kit_file("models_resistors.spice"))
              if re.match(r"\.model\s+resbody\s", statement, re.IGNORECASE)]
    if len(models) != 1:
        raise KitError(f"models_resistors.spice has {len(models)} '.model resbody' lines, not one")
    words = models[0].split(None, 3)
    if len(words) < 4 or words[2].lower() != "r":
        raise KitError(f"{models[0].strip()!r} is not a resistor model with parameters")
    found = assignments(words[3], "resbody")
    if missing := [name for name in ("tc1", "tc2", "tnom") if name not in found]:
        raise KitError(f"resbody has no {', '.join(missing)}")
    scope = {SHEET: float(rs)}
    if evaluate(found["tnom"], scope) != NOMINAL:
        raise KitError(f"resbody's tnom is {found['tnom']}, not {NOMINAL:g}")
    return evaluate(found["tc1"], scope), evaluate(found["tc2"], scope)


def body_factor(tc1, tc2, temp):
    """The body's resistance at temp (C) over its value at 25 C."""
    rise = temp - NOMINAL
    return 1 + tc1 * rise + tc2 * rise ** 2


def rtc(header, temp):
    """The value of the deck parameter rtc for a run under header at temp (C)."""
    return body_factor(*body_coefficients(sheet_resistance(header)), temp)


# netlist rewrite

def words(line, start=0):
    """(start, end) of each word of a line, with a bracketed or quoted group as one word and '=' alone."""
    found, position = [], start
    while position < len(line):
        if line[position].isspace():
            position += 1
            continue
        end = position
        if line[position] == "=":
            end += 1
        else:
            depth, quote = 0, False
            while end < len(line) and (depth or quote or not (line[end].isspace() or line[end] == "=")):
                if line[end] == "'":
                    quote = not quote
                elif not quote and line[end] == "{":
                    depth += 1
                elif not quote and line[end] == "}":
                    depth -= 1
                end += 1
        found.append((position, end))
        position = end
    return found


def parameters_of(spans):
    """({name: [span of each value]}, positional words, whether an '=' lacks a name or value) of one statement."""
    texts = [span[3] for span in spans]
    named, positional, garbled, place = {}, [], False, 0
    while place < len(spans):
        if place + 1 < len(spans) and texts[place + 1] == "=":
            if place + 2 >= len(spans) or "=" in (texts[place], texts[place + 2]):
                garbled = True
                break
            named.setdefault(texts[place].lower(), []).append(spans[place + 2])
            place += 3
        elif texts[place] == "=":
            garbled = True
            break
        else:
            positional.append(texts[place])
            place += 1
    return named, positional, garbled


def rewrite(netlist):
    """The netlist with the length of every xhigh_po instance scaled by the deck parameter rtc, and how many there were.

    l = L becomes l = {(L - 0.0592) * rtc + 0.0592}. The model's length offset is kept, so that the
    body's effective length, and so the body, moves by the factor rtc.
    """
    lines = netlist.splitlines(keepends=True)
    changes, control = [], False
    for indices, statement in statements(netlist):
        keyword = statement.split()[0].lower()
        if keyword in (".control", ".endc"):
            control = keyword == ".control"
        if control or not keyword.startswith("x"):
            continue

        spans = []
        for number, index in enumerate(indices):
            body = re.split(r";|\s\$", lines[index], maxsplit=1)[0].rstrip("\r\n")
            start = body.index("+") + 1 if number else 0
            spans += [(index, begin, end, body[begin:end]) for begin, end in words(body, start)]
        named, positional, garbled = parameters_of(spans)
        if not positional or not XHIGH_PO.fullmatch(positional[-1]):
            continue

        if garbled:
            raise KitError(f"{statement.strip()!r}: an '=' without a name or value")
        where = f"{positional[0]} ({positional[-1]})"
        if len(named.get("l", [])) != 1:
            raise KitError(f"{where} has {len(named.get('l', [])) or 'no'} l parameters, not one")
        index, begin, end, value = named["l"][0]
        if re.fullmatch(NUMBER + "u", value, re.IGNORECASE):
            raise KitError(f"{where} has l={value}, which under the kit's scale of 1e-6 is {float(value[:-1]) * 1e-12:g} m. Write the length in um without a suffix")
        if not re.fullmatch(NUMBER, value):
            raise KitError(f"{where} has l={value}, not a plain number of um")
        if float(value) <= LENGTH_OFFSET:
            raise KitError(f"{where} has l={value}, no longer than the body's length offset of {LENGTH_OFFSET} um")
        changes.append((index, begin, end, f"{{({value}-{LENGTH_OFFSET})*rtc+{LENGTH_OFFSET}}}"))

    for index, begin, end, text in sorted(changes, reverse=True):
        lines[index] = lines[index][:begin] + text + lines[index][end:]
    return "".join(lines), len(changes)
