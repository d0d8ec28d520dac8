import functools
import math
import re
from dataclasses import dataclass
from pathlib import Path

from alops import kit
from alops.size import optimise

# ngspice sets the circuit up again for every analysis (CKTdoJob calls CKTunsetup and CKTsetup),
# which frees the solution vector and allocates it zeroed, so every op, ac and noise starts cold
STARTS = ("cold", "previous")


class AlterError(optimise.SizingError):
    """A .param netlist or a trial that alter cannot apply: one line."""


# brace expressions

TOKEN = re.compile(r"\s*(?:(?P<number>(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)|(?P<name>[A-Za-z_]\w*)"
                   r"|(?P<operator>[-+*/(),]))")


def tokens(text):
    found, position = [], 0
    text = text.rstrip()
    while position < len(text):
        match = TOKEN.match(text, position)
        if not match or match.end() == position:
            raise AlterError(f"bad expression {{{text}}}: {text[position:].strip()[:12]!r} is not + - * /, "
                             "a number or a param")
        kind = match.lastgroup
        found.append((kind, match.group(kind)))
        position = match.end()
    return found


def follows(text):
    """Whether a brace expression names any param."""
    return any(kind == "name" for kind, _ in tokens(text))


def evaluate(text, values):
    """The value of a brace expression of + - * /, parentheses, numbers and params, left to
    right as ngspice's numparam takes it."""
    items = tokens(text)
    position = 0

    def fail(why):
        raise AlterError(f"bad expression {{{text}}}: {why}")

    def peek():
        return items[position] if position < len(items) else (None, None)

    def take():
        nonlocal position
        item = peek()
        position += 1
        return item

    def primary():
        kind, value = take()
        if kind == "number":
            if peek()[0] in ("number", "name"):
                fail(f"{peek()[1]!r} follows the number {value}")
            return float(value)
        if kind == "name":
            if peek() == ("operator", "("):
                fail(f"{value}() is a function call")
            if value not in values:
                raise AlterError(f"expression {{{text}}} names {value}, which is no param of the trial")
            return float(values[value])
        if (kind, value) == ("operator", "("):
            result = sum_of()
            if take() != ("operator", ")"):
                fail("a parenthesis is not closed")
            return result
        fail("it ends early" if kind is None else f"{value!r} stands where a value is due")

    def unary():
        if peek() in (("operator", "-"), ("operator", "+")):
            sign = take()[1]
            operand = unary()
            return -operand if sign == "-" else operand
        return primary()

    def product():
        result = unary()
        while peek() in (("operator", "*"), ("operator", "/")):
            operator = take()[1]
            operand = unary()
            if operator == "*":
                result *= operand
            elif operand == 0:
                fail("it divides by zero")
            else:
                result /= operand
        return result

    def sum_of():
        result = product()
        while peek() in (("operator", "+"), ("operator", "-")):
            operator = take()[1]
            operand = product()
            result = result + operand if operator == "+" else result - operand
        return result

    if not items:
        fail("it is empty")
    result = sum_of()
    if position != len(items):
        fail(f"{items[position][1]!r} follows a whole expression")
    if not math.isfinite(result):
        fail(f"it gives {result}")
    return result


SCALES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6, "g": 1e9, "t": 1e12}
QUANTITY = re.compile(r"([-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?)(meg|[fpnumkgt])?", re.IGNORECASE)


def scaled(text, where):
    """A SPICE number with its scale suffix (0.5u, 10meg), in SI units, read as numparam reads
    it: the number, times the suffix's power of ten."""
    match = QUANTITY.fullmatch(text.strip())
    if not match:
        raise AlterError(f"{where} is {text!r}, neither a number nor a brace expression")
    value = float(match.group(1))
    return value * SCALES[match.group(2).lower()] if match.group(2) else value


# ngspice's own number parsers are not correctly rounded, and a size an ulp off moves the last
# Newton step of the operating point by up to 1e-5. So each device gets the double a fresh run
# gives it: numparam writes a value as % 23.15e, which INPevaluate reads into one mantissa scaled
# by a power of ten, and alter writes that double as an integer times a power of two, which the
# control language reads exactly.
WRITTEN = re.compile(r"\s*([-+]?)(\d*)(?:\.(\d*))?(?:[eE]([-+]?\d+))?\s*")


def netlist_value(value):
    """The value a device gets where numparam writes value into the netlist."""
    match = WRITTEN.fullmatch(f"{value: 23.15e}")
    if not match:
        raise AlterError(f"{value!r} cannot be written into a netlist")
    sign, whole, fraction, exponent = match.groups()
    mantissa = 0.0
    for digit in whole + (fraction or ""):
        mantissa = (10 * mantissa + ord(digit)) - ord("0")
    power = int(exponent or 0) - len(fraction or "")
    return (-1 if sign == "-" else 1) * mantissa * math.pow(10.0, power)


def exact(value):
    """value as text that the control language reads back bit for bit."""
    if value == 0:
        return "0"
    fraction, exponent = math.frexp(value)
    mantissa, exponent = int(fraction * 2**53), exponent - 53
    while mantissa % 2 == 0:
        mantissa, exponent = mantissa // 2, exponent + 1
    if exponent >= 0 and abs(mantissa) << exponent < 2**53:
        return str(mantissa << exponent)
    return f"{mantissa}*2^({exponent})"


# the kit's subcircuits

MOS = {"sg13_hv_nmos": "sg13g2_hv_nmos_psp", "sg13_hv_pmos": "sg13g2_hv_pmos_psp"}
MOS_FILE = "sg13g2_moshv_mod.lib"
MOS_PARAMS_FILE = "sg13g2_moshv_parm.lib"
RESISTOR_FILE = "resistors_mod.lib"
CAPACITOR_FILE = "capacitors_mod.lib"

# the expressions of the kit's subcircuits that alter computes below, in the kit's own words
# (spaces dropped); a kit that writes any of them otherwise is refused
MOS_DEVICE = ("w=w", "l=l", "nf='ng'mult='m'", "dta=trise", "(rfmode==0)", "(as<=1e-50)",
              "(floor(floor(ng/2+0.501)*2+0.001)!=ng)",
              "as='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'", "ad='max(w/ng,wmin)*(z1+((ng-1)/2)*z2)'",
              "ps='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'",
              "pd='2*(max(w/ng,wmin)*((ng-1)/2+1)+z1+(ng-1)/2*z2)'",
              "as='max(w/ng,wmin)*(2*z1+max(0,(ng-2)/2)*z2)'", "ad='max(w/ng,wmin)*z2/2*ng'",
              "ps='2*(max(w/ng,wmin)*(2+max(ng-2,0)/2)+2*z1+max(ng-2,0)/2*z2)'", "pd='(max(w/ng,wmin)+z2)*ng'",
              "as='as'ad='ad'pd='pd'ps='ps'nf='ng'mult='m'")
# the model card's parameters that follow the instance's size, which each instance has a copy of
MOS_MODEL = {
    "sg13g2_hv_nmos_psp": {"iginvlw": "0.0*(1+0.0/l)*(1+0.0/w)", "cfrw": "pre_layout*1.2e-16/ng",
                           "rbulko": "0.002*ng/w", "rwello": "0.002*ng/w", "rjunso": "5000.0*l/w",
                           "rjundo": "5000.0*l/w"},
    "sg13g2_hv_pmos_psp": {"iginvlw": "0.0*(1+0.0/l)*(1+0.0/w)", "cfrw": "pre_layout*0.0/ng",
                           "rbulko": "0.002*ng/w", "rwello": "0.001*ng/w", "rjunso": "5000.0*l/w",
                           "rjundo": "5000.0*l/w"},
}
RPPD_PARAMS = {"weff": "w+0.006e-6", "leff": "(b+1)*l+(2/kappa*weff+ps)*b",
               "ax": "175e-18*(1-1/(1.5*leff*1e6+1))/cax", "px": "115e-18/cpx",
               "a0": "0.5*(leff+lhead)*w-(postsim>0)*w*ax*1e-6", "a": "(a0>0)*a0",
               "p0": "leff+lhead+w-(postsim>0)*px*1e-6", "p": "(p0>0)*p0", "rz": "rzspec/w-(postsim>0)*rqrc/w"}
RPPD_DEVICE = ("l=leff", "w=weff", "m=m", "a1=a", "a2=a", "p1=p", "p2=p", "trise=trise", "sw_et=sw_et")
CMIM_DEVICE = ("l=l/sf", "w=w/sf", "scale=1", "(ic>1e9)")

# instance parameters of each kit device that may follow the params, and those that may only be
# constants, because the kit's model card or its choice of device depends on them as well
FREE = {"mos": {"w", "l", "ng", "m", "as", "ad", "ps", "pd", "trise", "mm_ok"},
        "rppd": {"w", "l", "b", "ps", "m", "trise", "sw_et", "mm_ok"},
        "cap_cmim": {"w", "l", "mm_ok"}}
CONSTANT = {"mos": {"rfmode", "pre_layout", "z1", "z2", "wmin"}, "rppd": {"postsim"}, "cap_cmim": {"sf", "ic"}}
# the letters of plain elements whose value alter sets, and ngspice's name of that value
ELEMENTS = {"r": "resistance", "c": "capacitance", "l": "inductance"}
ASSIGNMENT = re.compile(r"(\w+)=('[^']*'|\S+)")


def squeezed(text):
    return re.sub(r"\s+", "", text).lower()


def defaults(text, where):
    return {key.lower(): scaled(value, f"{where} {key}") for key, value in ASSIGNMENT.findall(text)}


def expect(found, snippets, where):
    for snippet in snippets:
        if snippet not in found:
            raise AlterError(f"{where} no longer writes {snippet}, which alter computes")


def model_card(path, name):
    for _, text in kit.spice_cards(path):
        words = text.split()
        if words[0].lower() == ".model" and len(words) > 1 and words[1].lower() == name:
            return text
    raise AlterError(f"kit file {path} has no .model {name}")


@functools.cache
def kit_terms(models):
    """The kit's defaults for the subcircuits alter handles, after a check that the kit still
    writes the expressions that alter computes."""
    models = Path(models)
    terms = {}

    # MOS: the subcircuit's parameters, its inner device and its model card
    path = models / MOS_FILE
    for kind, model in MOS.items():
        header = next((text for _, text in kit.spice_cards(path)
                       if text.lower().split()[:2] == [".subckt", kind]), None)
        if header is None:
            raise AlterError(f"kit file {path} has no .subckt {kind}")
        body = squeezed(" ".join(text for _, text in kit.block(path, ".subckt", ".ends", kind)))
        expect(body, MOS_DEVICE, f"kit file {path}: {kind}")
        card = re.sub(r"\s*=\s*", "=", model_card(models / MOS_PARAMS_FILE, model))
        sized = {key.lower(): squeezed(value).strip("'") for key, value in ASSIGNMENT.findall(card)
                 if re.search(r"\b(w|l|ng)\b", value.lower())}
        for key in sorted(set(sized) | set(MOS_MODEL[model])):
            if sized.get(key) != MOS_MODEL[model].get(key):
                raise AlterError(f"kit file {models / MOS_PARAMS_FILE}: .model {model} sets {key}="
                                 f"{sized.get(key)!r} from the instance's size, not {MOS_MODEL[model].get(key)!r}")
        terms[kind] = defaults(header, f"kit file {path}: {kind}")

    # rppd: its .param lines, its r3_cmc instance and the model's head resistance
    path = models / RESISTOR_FILE
    cards = kit.block(path, ".subckt", ".ends", "rppd")
    params = {}
    for _, text in cards:
        if text.split()[0].lower() == ".param":
            params.update({key.lower(): value for key, value in ASSIGNMENT.findall(text[len(".param"):])})
    for key, formula in RPPD_PARAMS.items():
        if squeezed(params.get(key, "")) != formula:
            raise AlterError(f"kit file {path}: rppd sets {key}={params.get(key)!r}, not {formula}")
    device = squeezed(" ".join(text for _, text in cards if text.lower().startswith("nr1 ")))
    expect(device, RPPD_DEVICE, f"kit file {path}: rppd NR1")
    expect(squeezed(" ".join(text for _, text in cards)), ("rc=rz",), f"kit file {path}: rppd")
    terms["rppd"] = {key: scaled(value, f"kit file {path}: rppd {key}") for key, value in params.items()
                     if key not in RPPD_PARAMS}

    # cap_cmim: its .param lines and its capacitor
    path = models / CAPACITOR_FILE
    cards = kit.block(path, ".subckt", ".ends", "cap_cmim")
    expect(squeezed(" ".join(text for _, text in cards)), CMIM_DEVICE, f"kit file {path}: cap_cmim")
    terms["cap_cmim"] = {}
    for _, text in cards:
        if text.split()[0].lower() == ".param":
            terms["cap_cmim"].update(defaults(text[6:], f"kit file {path}: cap_cmim"))
    return terms


def family(kind):
    return "mos" if kind in MOS else kind


def mos_settings(kind, given, terms):
    """What sg13_hv_nmos or sg13_hv_pmos passes to its PSP instance and its model card copy."""
    p = {**terms, **given}
    w, l, ng, m = p["w"], p["l"], p["ng"], p["m"]
    width = max(w / ng, p["wmin"])
    z1, z2 = p["z1"], p["z2"]
    if p["as"] > 1e-50:
        areas = (p["as"], p["ad"], p["ps"], p["pd"])
    elif math.floor(math.floor(ng / 2 + 0.501) * 2 + 0.001) != ng:
        area = width * (z1 + ((ng - 1) / 2) * z2)
        perimeter = 2 * (width * ((ng - 1) / 2 + 1) + z1 + (ng - 1) / 2 * z2)
        areas = (area, area, perimeter, perimeter)
    else:
        areas = (width * (2 * z1 + max(0, (ng - 2) / 2) * z2), width * z2 / 2 * ng,
                 2 * (width * (2 + max(ng - 2, 0) / 2) + 2 * z1 + max(ng - 2, 0) / 2 * z2), (width + z2) * ng)
    instance = {"w": w, "l": l, "nf": ng, "mult": m, "as": areas[0], "ad": areas[1], "ps": areas[2],
                "pd": areas[3], "dta": p["trise"]}
    pmos = kind == "sg13_hv_pmos"
    model = {"iginvlw": 0.0 * (1 + 0.0 / l) * (1 + 0.0 / w),
             "cfrw": p["pre_layout"] * (0.0 if pmos else 1.2e-16) / ng,
             "rbulko": 0.002 * ng / w, "rwello": (0.001 if pmos else 0.002) * ng / w,
             "rjunso": 5000.0 * l / w, "rjundo": 5000.0 * l / w}
    return instance, model


def rppd_settings(given, terms):
    """What rppd passes to its r3_cmc instance and its model card copy."""
    p = {**terms, **given}
    w, l, b = p["w"], p["l"], p["b"]
    postsim = p["postsim"] > 0
    weff = w + 0.006e-6
    leff = (b + 1) * l + (2 / p["kappa"] * weff + p["ps"]) * b
    ax = 175e-18 * (1 - 1 / (1.5 * leff * 1e6 + 1)) / p["cax"]
    px = 115e-18 / p["cpx"]
    a0 = 0.5 * (leff + p["lhead"]) * w - postsim * w * ax * 1e-6
    p0 = leff + p["lhead"] + w - postsim * px * 1e-6
    area = (a0 > 0) * a0
    perimeter = (p0 > 0) * p0
    instance = {"l": leff, "w": weff, "m": p["m"], "a1": area, "a2": area, "p1": perimeter, "p2": perimeter,
                "trise": p["trise"], "sw_et": p["sw_et"]}
    return instance, {"rc": p["rzspec"] / w - postsim * p["rqrc"] / w}


@dataclass(frozen=True)
class Device:
    """A device under the bench's DUT whose values follow the .params: its flattened name (the
    X path for a kit device, the element's for a plain one), its kind and its parameters as
    written, brace expressions without their braces."""

    path: str
    kind: str
    params: tuple

    def settings(self, values, terms):
        """{(command, target, key): value} that put the device at the trial's values; terms
        are the kit's defaults from kit_terms."""
        given = {}
        for key, (text, braced) in dict(self.params).items():
            given[key] = evaluate(text, values) if braced else scaled(text, f"{self.path} {key}")
        if self.kind in ELEMENTS:
            return {("alter", f"@{self.kind}.{self.path}", ELEMENTS[self.kind]): netlist_value(given["value"])}
        scope = family(self.kind)
        if scope == "mos" and given.get("rfmode", 0) != 0:
            raise AlterError(f"{self.path}: {self.kind} rfmode={given['rfmode']:g} picks the kit's RF model, "
                             "whose sized parameters alter does not compute")
        try:
            if scope == "mos":
                instance, model = mos_settings(self.kind, given, terms[self.kind])
                inner = f"@n.{self.path}.n{self.kind}"
                card = f"@{self.path}:{MOS[self.kind]}"
            elif scope == "rppd":
                instance, model = rppd_settings(given, terms["rppd"])
                inner, card = f"@n.{self.path}.nr1", f"@{self.path}:res_rppd"
            else:
                p = {**terms["cap_cmim"], **given}
                instance, model = {"l": p["l"] / p["sf"], "w": p["w"] / p["sf"]}, {}
                inner, card = f"@c.{self.path}.c1", None
        except ZeroDivisionError:
            raise AlterError(f"{self.path}: {self.kind} divides by zero at {dict(given)}") from None
        found = {("alter", inner, key): netlist_value(value) for key, value in instance.items()}
        found.update({("altermod", card, key): netlist_value(value) for key, value in model.items()})
        return found


# the .param netlist

def fields(card, where):
    """The words of a card, a brace expression kept whole and KEY = VALUE closed up."""
    words, word, depth = [], "", 0
    for char in re.sub(r"\s*=\s*", "=", card):
        depth += {"{": 1, "}": -1}.get(char, 0)
        if depth < 0:
            raise AlterError(f"{where}: a brace closes that was never opened")
        if char.isspace() and not depth:
            if word:
                words.append(word)
            word = ""
        else:
            word += char
    if depth:
        raise AlterError(f"{where}: a brace is not closed")
    return words + [word] if word else words


def value_of(text, where):
    """(text, braced) of a parameter value: a whole brace expression, or a plain number."""
    if text.startswith("{") and text.endswith("}") and text.count("{") == 1:
        return text[1:-1].strip(), True
    if "{" in text or "}" in text:
        raise AlterError(f"{where} is {text!r}: a brace expression must be the whole value")
    return text, False


def subcircuits(text):
    found, current = {}, None
    for index, card in kit.text_cards(text):
        words = card.split()
        keyword = words[0].lower()
        where = f"line {index}"
        if keyword == ".subckt":
            if current is not None:
                raise AlterError(f"{where}: .subckt {words[1]} opens inside .subckt {current}")
            if any("=" in word for word in words[2:]) or any(word.lower() == "params:" for word in words):
                raise AlterError(f"{where}: .subckt {words[1]} takes parameters, which alter does not follow")
            current = words[1].lower()
            found[current] = []
        elif keyword == ".ends":
            current = None
        elif current is not None:
            found[current].append((where, card))
    return found


def read(text, top="rxchain", place="xdut"):
    """Every device of subcircuit top, placed as `place`, whose values follow a param through a
    brace expression: [Device], in netlist order. An unknown kind of device or a brace where alter cannot follow
    it raises AlterError."""
    known = subcircuits(text)
    if top.lower() not in known:
        raise AlterError(f"the netlist has no .subckt {top}")
    devices = []

    def walk(name, path, trail):
        for where, card in known[name]:
            words = fields(card, where)
            element = words[0].lower()
            letter = element[0]
            named = f"{path}.{element}"
            braced = any("{" in word for word in words)
            if letter == ".":
                if braced or words[0].lower() == ".param":
                    raise AlterError(f"{where}: {words[0]} inside .subckt {name} is not followed by alter")
                continue
            if letter == "x":
                positional = [word for word in words if "=" not in word]
                inner = positional[-1].lower()
                params = [word.split("=", 1) for word in words if "=" in word]
                if inner in known:
                    if params:
                        raise AlterError(f"{where}: {element} passes parameters to .subckt {inner}, "
                                         "which alter does not follow")
                    if inner in trail:
                        raise AlterError(f"{where}: .subckt {inner} places itself")
                    walk(inner, named, trail | {inner})
                    continue
                if inner not in MOS and inner not in ("rppd", "cap_cmim"):
                    raise AlterError(f"{where}: {element} is a {inner}, a kind of device alter does not know")
                if not braced:
                    continue
                scope = family(inner)
                given = {}
                for key, value in params:
                    key = key.lower()
                    if key not in FREE[scope] | CONSTANT[scope]:
                        raise AlterError(f"{where}: {element} sets {key}, which {inner} does not take")
                    given[key] = value_of(value, f"{where}: {element} {key}")
                    if given[key][1] and key in CONSTANT[scope]:
                        raise AlterError(f"{where}: {element} {key} follows the params, which changes the kit's "
                                         "model and alter cannot follow")
                if any(braced and follows(text) for text, braced in given.values()):
                    devices.append(Device(named, inner, tuple(given.items())))
                continue
            if not braced:
                continue
            if letter not in ELEMENTS:
                raise AlterError(f"{where}: {element} is a kind of element whose values alter does not set")
            if len(words) < 4 or any("{" in word for word in words[:3] + words[4:]):
                raise AlterError(f"{where}: only the value of {element} may follow the params")
            value = value_of(words[3], f"{where}: {element}")
            if follows(value[0]):
                devices.append(Device(named, letter, (("value", value),)))

    walk(top.lower(), place.lower(), {top.lower()})
    return devices


def placed(bench):
    """The subcircuit that the bench places as xdut."""
    for line in optimise.bench_lines(bench):
        words = [word for word in line.split() if "=" not in word]
        if words[0].lower() == "xdut":
            return words[-1]
    raise AlterError(f"bench {bench} places no xdut")


# the trials

def written(values):
    """The trial's values as the deck's .param lines give them to ngspice."""
    return {name: float(optimise.number_text(value)) for name, value in values.items()}


def settings(devices, values, models=None):
    """{(command, target, key): value} of every device at the trial's values."""
    terms = kit_terms(str(models or kit.Kit().models))
    found = {}
    for device in devices:
        found.update(device.settings(written(values), terms))
    return found


def alter_lines(devices, values, previous=None, models=None):
    """alter and altermod lines that move every device from the previous trial's values (from
    nothing when None) to these."""
    now = settings(devices, values, models)
    before = settings(devices, previous, models) if previous is not None else {}
    return [f"{command} {target}[{key}]={exact(value)}" for (command, target, key), value in now.items()
            if before.get((command, target, key)) != value]


def trial_lines(number, values, devices, previous=None, supply=False, models=None):
    """One trial's control lines: the trial's sizes by alter on the devices, then the analyses
    and echo lines of optimise.trial_lines, without alterparam or reset."""
    analyses = [line for line in optimise.trial_lines(number, {}, supply) if line.strip().lower() != "reset"]
    return analyses[:1] + alter_lines(devices, values, previous, models) + analyses[1:]


def check_start(start):
    if start not in STARTS:
        raise AlterError(f"start {start!r} is none of {', '.join(STARTS)}")
    if start == "previous":
        raise AlterError("ngspice sets the circuit up again for every analysis and starts each operating "
                         "point from zero, so a trial cannot start from the one before")


def deck(corner, vdd, netlist, bench, trials, start="cold", supply=False):
    """One ngspice run of a corner: the chain parsed once at the first trial's values, then
    each trial's sizes by alter, and its analyses, each started cold."""
    check_start(start)
    devices = read(Path(netlist).read_text(), placed(bench))
    first = trials[0][1]
    lines = [f"* rxchain sizing by alter at {corner['name']}, trials {trials[0][0]} to {trials[-1][0]}",
             *optimise.corner_header(corner, vdd),
             *(f".param {name}={optimise.number_text(value)}" for name, value in first.items()),
             f".include {Path(netlist).resolve()}",
             *optimise.bench_lines(bench),
             ".control"]
    previous = first
    for number, values in trials:
        lines += trial_lines(number, values, devices, previous, supply)
        previous = values
    lines += ["rusage time", ".endc", ".end"]
    return "\n".join(lines) + "\n"


def run_batch(setup, trials, label, jobs=1, start="cold"):
    """optimise.run_batch by alter: {number: {case: Outcome}}."""
    check_start(start)
    return optimise.run_batch(setup, trials, label, jobs, way="alter")
