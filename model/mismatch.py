import math
import re
from dataclasses import dataclass
from pathlib import Path

import numpy as np

from model.blocks import HELD_RAMP, SimulationError, require, spice_number
from model.trim import TRIM_CELSIUS, ZERO_CELSIUS

NETLISTS = Path(__file__).resolve().parents[1] / "netlist"
DECKS = Path(__file__).with_name("decks")
ESTIMATE_CELSIUS = (-30.0, TRIM_CELSIUS, 125.0)
END_CELSIUS = (-30.0, 125.0)
KINDS = ("nmos", "pmos")
COEFFICIENTS = ("delvto", "factuo", "dw", "dl")
SQUARE_MICRON = 1e-12


class MismatchError(ValueError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MismatchError(f"{path}: {error.strerror}") from None


# NETLIST
@dataclass(frozen=True)
class Instance:
    name: str
    nodes: tuple
    model: str
    params: dict


def instances(path, subckt):
    """Instances of one subcircuit, by lower-case name, in netlist order."""
    lines = []
    for line in read_text(path).splitlines():
        line = line.split(";")[0].rstrip()
        if line.lstrip().startswith("+") and lines:
            lines[-1] += " " + line.lstrip()[1:]
        elif line.strip() and not line.lstrip().startswith("*"):
            lines.append(line.strip())

    found, inside = {}, False
    for line in lines:
        words = line.lower().split()
        if words[0] == ".subckt":
            inside = words[1] == subckt.lower()
        elif words[0] == ".ends":
            inside = False
        elif inside and words[0].startswith("x"):
            nodes = [word for word in words[1:] if "=" not in word]
            params = dict(word.split("=", 1) for word in words[1:] if "=" in word)
            found[words[0]] = Instance(words[0], tuple(nodes[:-1]), nodes[-1], params)
    if not found:
        raise MismatchError(f"{path}: no instances in subcircuit {subckt}")
    return found


@dataclass(frozen=True)
class Device:
    name: str
    kind: str            # nmos or pmos
    width: float         # m
    length: float        # m
    multiplier: float
    nodes: tuple         # drain, gate, source, bulk


def devices(path, subckt):
    """sg13_lv MOS devices of one subcircuit with their drawn sizes."""
    found = {}
    for name, instance in instances(path, subckt).items():
        match = re.fullmatch(r"sg13_lv_(nmos|pmos)", instance.model)
        if not match:
            continue
        try:
            sizes = [spice_number(instance.params[key]) for key in ("w", "l")]
            multiplier = spice_number(instance.params.get("m", "1"))
        except (KeyError, SimulationError) as error:
            raise MismatchError(f"{path}: {subckt}.{name}: no readable size ({error})") from None
        if min(sizes + [multiplier]) <= 0:
            raise MismatchError(f"{path}: {subckt}.{name}: size not positive")
        found[name] = Device(name, match.group(1), sizes[0], sizes[1], multiplier, instance.nodes)
    return found


def members(found, stem):
    """Devices named stem or stem followed by a number or a section letter, in netlist order."""
    names = [name for name in found if re.fullmatch(rf"{stem}(\d*|[a-z])", name)]
    if not names:
        raise MismatchError(f"no device {stem} in the netlist")
    return [found[name] for name in names]


def parallel(group):
    """Check that a group shares every terminal, and return it."""
    if len({device.nodes for device in group}) != 1:
        raise MismatchError(f"{', '.join(d.name for d in group)} are not in parallel")
    return group


def chain(group):
    """Order series sections from the drain end to the source end."""
    by_drain = {device.nodes[0]: device for device in group}
    sources = {device.nodes[2] for device in group}
    top = [device for device in group if device.nodes[0] not in sources]
    ordered = top[:1]
    while ordered and ordered[-1].nodes[2] in by_drain:
        ordered.append(by_drain[ordered[-1].nodes[2]])
    if len(top) != 1 or len(ordered) != len(group) or len({d.nodes[1] for d in group}) != 1:
        raise MismatchError(f"{', '.join(d.name for d in group)} are not one series channel")
    return ordered


# KIT COEFFICIENTS
def kit_coefficients(path):
    """delvto, factuo, dw and dl sigmas of sg13_lv nmos and pmos from the kit's .param lines."""
    text = read_text(path)
    values = {}
    for match in re.finditer(r"^\s*\.param\s+sg13g2_lv_(nmos|pmos)_(\w+)_mm\s*=\s*(\S+)", text,
                             re.MULTILINE | re.IGNORECASE):
        try:
            values[(match.group(1).lower(), match.group(2).lower())] = spice_number(match.group(3))
        except SimulationError as error:
            raise MismatchError(f"{path}: {error}") from None
    missing = [f"sg13g2_lv_{kind}_{key}_mm" for kind in KINDS for key in COEFFICIENTS
               if (kind, key) not in values]
    if missing:
        raise MismatchError(f"{path}: no .param for {', '.join(missing)}")
    return {kind: {key: values[(kind, key)] for key in COEFFICIENTS} for kind in KINDS}


def check_scaling(path):
    """The kit must draw delvto and factuo over sqrt(m l w) in um2, and w and l with absolute sigmas."""
    text = read_text(path)
    for kind in KINDS:
        for pattern in (rf"delvto='agauss\(0,\s*sg13g2_lv_{kind}_delvto_mm/sqrt\(m\*l\*w\*1e12\)",
                        rf"factuo='agauss\(1,\s*sg13g2_lv_{kind}_factuo_mm/sqrt\(m\*l\*w\*1e12\)",
                        rf"w='agauss\(w,\s*sg13g2_lv_{kind}_dw_mm,",
                        rf"l='agauss\(l,\s*sg13g2_lv_{kind}_dl_mm,"):
            if not re.search(pattern, text):
                raise MismatchError(f"{path}: {kind} mismatch not drawn as expected ({pattern})")


def kit_folder(header):
    match = re.search(r"^\.lib\s+(\S+)/cornerMOSlv\.lib\s", header, re.MULTILINE | re.IGNORECASE)
    if not match:
        raise MismatchError("the corner header loads no cornerMOSlv.lib")
    return Path(match.group(1))


def threshold_sigma(device, coefficients):
    """1-sigma delvto of one device, V."""
    area = device.multiplier * device.width * device.length / SQUARE_MICRON
    return coefficients[device.kind]["delvto"] / math.sqrt(area)


def factor_sigma(device, coefficients):
    """1-sigma relative current factor of one device, from mobility, width and length."""
    area = device.multiplier * device.width * device.length / SQUARE_MICRON
    kit = coefficients[device.kind]
    return math.hypot(kit["factuo"] / math.sqrt(area), kit["dw"] / device.width, kit["dl"] / device.length)


# MATCHED SIDES
def series_shares(gm, gds, gmb, ids):
    """gm/Id of a series channel and each section's share of its threshold and its current factor.

    Sections run from the drain end to the source end on one gate, with the bulk
    fixed. Each carries dI = gm (dVg - dVs - dVt) + gds (dVd - dVs) - gmb dVs + I dbeta,
    and the internal nodes settle so that every section carries the same dI.
    """
    gm, gds, gmb, ids = (np.abs(np.asarray(value, dtype=float)) for value in (gm, gds, gmb, ids))
    count = len(gm)
    matrix = np.zeros((count, count))
    for section in range(count):
        matrix[section, -1] = 1.0
        if section > 0:
            matrix[section, section - 1] -= gds[section]
        if section < count - 1:
            matrix[section, section] += gm[section] + gds[section] + gmb[section]
    gate = gm[:, None]
    threshold = -np.diag(gm)
    factor = np.diag(ids)
    change = np.linalg.solve(matrix, np.hstack([gate, threshold, factor]))[-1]
    current = float(np.mean(ids))
    conductance = change[0]
    return conductance / current, -change[1:count + 1] / conductance, change[count + 1:] / current


def device_figures(figures, prefix, keys, quantity, where=""):
    """Magnitudes of one operating-point quantity (gm, gds, gmb or ids) of a group's devices, in key order."""
    return np.abs(require(figures, [f"{prefix}{key[-1]}_{quantity}" for key in keys], where))


@dataclass
class Side:
    """Devices that act as one matched device, with each device's share."""

    gm_over_id: float
    threshold: dict      # device key -> share of the side's threshold
    factor: dict         # device key -> share of the side's current factor

    @classmethod
    def read(cls, figures, prefix, keys, series=False, where=""):
        names = [f"{prefix}{key[-1]}" for key in keys]
        quantities = ("gm", "gds", "gmb", "ids") if series else ("gm", "ids")
        values = {quantity: device_figures(figures, prefix, keys, quantity, where) for quantity in quantities}
        if series:
            gm_over_id, threshold, factor = series_shares(**values)
        else:
            gm_over_id = values["gm"].sum() / values["ids"].sum()
            threshold = values["gm"] / values["gm"].sum()
            factor = values["ids"] / values["ids"].sum()
        if not gm_over_id > 0:
            raise MismatchError(f"{where}: gm/Id of {', '.join(names)} is {gm_over_id}")
        return cls(gm_over_id, dict(zip(keys, threshold)), dict(zip(keys, factor)))


def pair(a, b, scale):
    """Offset of a differential pair, eps per unit threshold and factor of each device.

    A threshold shift moves the offset one to one. A current-factor error moves it
    by the factor over gm/Id.
    """
    threshold = {key: share * scale for key, share in a.threshold.items()}
    threshold.update({key: -share * scale for key, share in b.threshold.items()})
    factor = {key: -share * scale / a.gm_over_id for key, share in a.factor.items()}
    factor.update({key: share * scale / b.gm_over_id for key, share in b.factor.items()})
    return threshold, factor


def mirror(a, b, scale):
    """Ratio error of a mirror from diode side a to output b, times scale, per unit threshold and factor.

    The ratio moves by gm/Id times a threshold shift and one to one with a current factor.
    """
    threshold = {key: share * scale * a.gm_over_id for key, share in a.threshold.items()}
    threshold.update({key: -share * scale * b.gm_over_id for key, share in b.threshold.items()})
    factor = {key: -share * scale for key, share in a.factor.items()}
    factor.update({key: share * scale for key, share in b.factor.items()})
    return threshold, factor


def injected(side, current, branch, scale):
    """Ratio error of a cell's branches, times scale, from a source that adds current to one of them.

    The source's current moves by its gm/Id times a threshold shift and one to
    one with its current factor, as a share of the branch current.
    """
    ratio = current / branch
    threshold = {key: share * scale * ratio * side.gm_over_id for key, share in side.threshold.items()}
    factor = {key: share * scale * ratio for key, share in side.factor.items()}
    return threshold, factor


def split_resistance(a, b):
    """Offset of a pair, V, for a unit current ratio error between its sides."""
    return 0.5 * (1.0 / a.gm_over_id + 1.0 / b.gm_over_id)


# TERMS
def trim_error(sigma, sensitivity, celsius):
    """Temperature error in K after the one-point trim for a +1 sigma draw.

    sensitivity maps celsius to the relative ICHG error per unit of the parameter.
    """
    kelvin = celsius + ZERO_CELSIUS
    return kelvin * (sensitivity[celsius] - sensitivity[TRIM_CELSIUS]) * sigma


@dataclass
class Term:
    name: str
    parts: list          # (1-sigma parameter, {celsius: eps per unit}), one per independent device

    def error(self, celsius):
        """1-sigma temperature error after trim, K."""
        return math.sqrt(sum(trim_error(sigma, sensitivity, celsius) ** 2 for sigma, sensitivity in self.parts))


def three_sigma(terms, celsius):
    return 3.0 * math.sqrt(sum(term.error(celsius) ** 2 for term in terms))


@dataclass(frozen=True)
class Circuit:
    """Matched groups of the stack and converter, from the project's netlists."""

    cells: tuple         # figure prefixes of the stack's cells
    groups: dict         # group -> device keys (subckt, name)
    devices: dict        # (subckt, name) -> Device


def read_circuit(folder=NETLISTS):
    cells = tuple(f"{name}_" for name, instance in instances(folder / "ptat_stack.spice", "ptat_stack").items()
                  if instance.model == "ptat_cell")
    found = {"ptat_cell": devices(folder / "ptat_cell.spice", "ptat_cell"),
             "vtoi_ota": devices(folder / "vtoi.spice", "vtoi_ota"),
             "vtoi_output": devices(folder / "vtoi.spice", "vtoi_output")}
    layout = {"unit": ("ptat_cell", "xma", parallel), "k_side": ("ptat_cell", "xmb", parallel),
              "cell_diode": ("ptat_cell", "xmna", chain), "cell_output": ("ptat_cell", "xmnb", chain),
              "shift_source": ("ptat_cell", "xms1", chain), "lift_source": ("ptat_cell", "xms2", chain),
              "shift_sink": ("ptat_cell", "xmk1", chain), "lift_sink": ("ptat_cell", "xmk2", chain),
              "ota_plus": ("vtoi_ota", "xinp", parallel), "ota_minus": ("vtoi_ota", "xinn", parallel),
              "ota_diode": ("vtoi_ota", "xload", chain), "ota_output": ("vtoi_ota", "xloadout", chain),
              "copy_in": ("vtoi_output", "xcopyin", chain), "copy_out": ("vtoi_output", "xcopyout", chain)}
    groups = {group: tuple((subckt, device.name) for device in arrange(members(found[subckt], stem)))
              for group, (subckt, stem, arrange) in layout.items()}
    everything = {(subckt, name): device for subckt, table in found.items() for name, device in table.items()}
    if not cells:
        raise MismatchError("no ptat_cell in ptat_stack")
    return Circuit(cells, groups, everything)


def sensitivities(figures, stack, circuit, where=""):
    """eps per unit threshold (V) or current factor of every matched device, at one temperature.

    A stack or OTA offset dV gives eps = dV / VP. A mirror ratio error r in a cell
    moves its tail's split by r/2 a side, so the cell's voltage moves by r times
    the split resistance. The shift and lift currents reach the K side and the
    MID side of the mirror, so their errors act as a mirror ratio error. The
    copy's ratio error is eps itself.
    """
    found = {}

    def add(name, threshold, factor, prefix=""):
        for kind, values in (("threshold", threshold), ("current factor", factor)):
            found.setdefault(f"{name} {kind}", {}).update({(prefix, *key): value for key, value in values.items()})

    def side(group, prefix="", series=False):
        return Side.read(figures, prefix, circuit.groups[group], series, where)

    for prefix in circuit.cells:
        unit, k_side = side("unit", prefix), side("k_side", prefix)
        diode, output = side("cell_diode", prefix, True), side("cell_output", prefix, True)
        add("stack pair", *pair(unit, k_side, 1.0 / stack), prefix)
        add("stack mirror", *mirror(diode, output, -split_resistance(unit, k_side) / stack), prefix)

        # SHIFT AND LIFT
        branch = sum(device_figures(figures, prefix, circuit.groups["k_side"], "ids", where))
        scale = split_resistance(unit, k_side) / stack
        for group, sign in (("shift_source", 1.0), ("shift_sink", -1.0), ("lift_source", -1.0), ("lift_sink", 1.0)):
            source = side(group, prefix, True)
            current = float(np.mean(device_figures(figures, prefix, circuit.groups[group], "ids", where)))
            add("stack shift", *injected(source, current, branch, sign * scale), prefix)

    plus, minus = side("ota_plus"), side("ota_minus")
    add("OTA pair", *pair(plus, minus, 1.0 / stack))
    add("OTA mirror", *mirror(side("ota_diode", series=True), side("ota_output", series=True),
                              -split_resistance(plus, minus) / stack))
    add("copy", *mirror(side("copy_in", series=True), side("copy_out", series=True), 1.0))
    return found


def terms(points, stack_by_celsius, circuit, coefficients, where=""):
    """Error terms from device figures {celsius: figures} and VP {celsius: volts}."""
    missing = [celsius for celsius in ESTIMATE_CELSIUS if celsius not in points or celsius not in stack_by_celsius]
    if missing:
        raise MismatchError(f"no figures or VP at {missing} C")
    for celsius in ESTIMATE_CELSIUS:
        if not stack_by_celsius[celsius] > 0:
            raise MismatchError(f"VP at {celsius:g} C is {stack_by_celsius[celsius]}")
    found = {celsius: sensitivities(points[celsius], stack_by_celsius[celsius], circuit, f"{where} {celsius:g} C")
             for celsius in ESTIMATE_CELSIUS}
    result = []
    for name, table in found[TRIM_CELSIUS].items():
        sigma_of = threshold_sigma if name.endswith("threshold") else factor_sigma
        parts = [(sigma_of(circuit.devices[key[1:]], coefficients),
                  {celsius: found[celsius][name][key] for celsius in ESTIMATE_CELSIUS})
                 for key in table]
        result.append(Term(name, parts))
    return result


# MODEL BENCH ENTRY
@dataclass
class Estimate:
    terms: list
    three_sigma: dict    # celsius -> 3-sigma error after trim, K

    def table(self):
        width = max(len(term.name) for term in self.terms) + 2
        lines = ["term".ljust(width) + "".join(f"{celsius:>10g} C" for celsius in END_CELSIUS)]
        lines += [term.name.ljust(width) + "".join(f"{term.error(celsius):12.3f}" for celsius in END_CELSIUS)
                  for term in self.terms]
        lines.append("3 sigma".ljust(width) + "".join(f"{self.three_sigma[celsius]:12.3f}" for celsius in END_CELSIUS))
        return "\n".join(lines)


def operating_points(corner, circuit):
    """Device figures of the sensitivity deck at each estimate temperature.

    The deck's device lists are rewritten from the netlists, so that a cell with
    another count of K devices, or a converter chain with another count of
    sections, is probed as it stands.
    """
    text = read_text(DECKS / "sensitivity.sp")
    lists = {"pair": ("unit", "k_side"), "mirror": ("cell_diode", "cell_output"),
             "shift": ("shift_source", "lift_source"), "sink": ("shift_sink", "lift_sink"),
             "input": ("ota_plus", "ota_minus"), "load": ("ota_diode", "ota_output"), "copy": ("copy_in", "copy_out")}
    for label, groups in lists.items():
        names = " ".join(key[1] for group in groups for key in circuit.groups[group])
        text, count = re.subn(rf"^(\s*\* {label} devices\n\s*foreach dev) .*$", rf"\1 {names}",
                              text, flags=re.MULTILINE)
        if count != 1:
            raise MismatchError(f"sensitivity deck: {count} lists of the {label} devices, one expected")
    deck = corner.folder / "sensitivity.sp"
    deck.write_text(text)
    return {celsius: corner.run(str(deck), celsius, vhold=HELD_RAMP) for celsius in ESTIMATE_CELSIUS}


def estimate(corner, stack_by_celsius=None):
    """3-sigma temperature error after trim at -30 and 125 C from the kit's mismatch.

    stack_by_celsius gives VP at -30, 27 and 125 C. Without it the deck's own VP is used.
    """
    folder = kit_folder(corner.header)
    coefficients = kit_coefficients(folder / "sg13g2_moslv_mismatch.lib")
    check_scaling(folder / "sg13g2_moslv_mod_mismatch.lib")
    circuit = read_circuit()
    runs = operating_points(corner, circuit)
    points = {celsius: figures for celsius, (figures, _) in runs.items()}
    if stack_by_celsius is None:
        stack_by_celsius = {celsius: require(figures, ["vstack"], str(runs[celsius][1]))[0]
                            for celsius, figures in points.items()}
    found = terms(points, stack_by_celsius, circuit, coefficients, corner.name)
    return Estimate(found, {celsius: three_sigma(found, celsius) for celsius in END_CELSIUS})
