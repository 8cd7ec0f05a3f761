"""Laws of the pseudo-resistor ladder model in temperature, and the fits of its parameters to block runs."""

import math
import re
from pathlib import Path

import numpy as np

BOLTZMANN_OVER_Q = 8.617333262e-5
ZERO_CELSIUS = 273.15


class FitError(Exception):
    pass


def thermal_voltage(temp_c):
    return BOLTZMANN_OVER_Q * (temp_c + ZERO_CELSIUS)


# Kit model cards

def card_values(text, names, where):
    """Numeric values of a model card's parameters; every bin must agree on each."""
    values = {}
    for name in names:
        found = {float(value) for value in
                 re.findall(rf"(?<![\w.]){name}\s*=\s*'?([-+]?[0-9.]+(?:[eE][-+]?[0-9]+)?)'?", text,
                            re.IGNORECASE)}
        if len(found) != 1:
            raise FitError(f"{where}: {len(found)} values of {name}, one needed")
        values[name] = found.pop()
    return values


def well_card(path):
    """The n-well diode (ps2nw): ngspice diode, area in um^2 and pj in um as the cells use it."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    text = path.read_text()
    values = card_values(text, ("js", "jsw", "n", "eg", "xti", "tref"), path.name)
    # with no ns on the card, the sidewall takes ngspice's default emission coefficient of 1
    sidewall = card_values(text, ("ns",), path.name)["ns"] if re.search(r"(?<![\w.])ns\s*=", text) else 1.0
    return {"js_a_per_um2": values["js"], "jsw_a_per_um": values["jsw"], "n": values["n"], "ns": sidewall,
            "eg_ev": values["eg"], "xti": values["xti"], "tref_c": values["tref"]}


def pfet_card(path, device="sky130_fd_pr__pfet_01v8"):
    """Source and drain junctions of the pfet's BSIM4 cards (diomod 1, tempmod 0, permod 1)."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    match = re.search(rf"^\.subckt\s+{device}\s.*?^\.ends\s+{device}\b", path.read_text(),
                      re.MULTILINE | re.DOTALL | re.IGNORECASE)
    if not match:
        raise FitError(f"{path}: no subcircuit {device}")
    values = card_values(match.group(0), ("jss", "jsws", "njs", "xtis", "tnom", "tempmod", "permod"),
                         f"{path.name} ({device})")
    if values["tempmod"] != 0 or values["permod"] != 1:
        raise FitError(f"{path.name}: tempmod {values['tempmod']:g}, permod {values['permod']:g}; "
                       "the junction law here is tempmod 0 with the gate edge out of the perimeter")
    return {"jss_a_per_um2": values["jss"] * 1e-12, "jsws_a_per_um": values["jsws"] * 1e-6,
            "njs": values["njs"], "xtis": values["xtis"], "tnom_c": values["tnom"]}


# Junction laws

def silicon_bandgap(temp_k):
    """BSIM4's band gap (eV), which the kit's MOS cards leave at its default constants."""
    return 1.16 - 7.02e-4 * temp_k ** 2 / (temp_k + 1108.0)


def pfet_junction_scale(card, temp_c):
    """Saturation current at temp_c over that at the card's tnom."""
    temp, nominal = temp_c + ZERO_CELSIUS, card["tnom_c"] + ZERO_CELSIUS
    exponent = (silicon_bandgap(nominal) / thermal_voltage(card["tnom_c"])
                - silicon_bandgap(temp) / thermal_voltage(temp_c) + card["xtis"] * math.log(temp / nominal))
    return math.exp(exponent / card["njs"])


def pfet_saturation(card, temp_c, area_um2, perimeter_um):
    """A p+ diffusion's saturation current to its n-well; the perimeter excludes the gate edge."""
    return (card["jss_a_per_um2"] * area_um2 + card["jsws_a_per_um"] * perimeter_um) * \
        pfet_junction_scale(card, temp_c)


def well_scale(card, temp_c, emission):
    temp, reference = temp_c + ZERO_CELSIUS, card["tref_c"] + ZERO_CELSIUS
    return math.exp((temp / reference - 1) * card["eg_ev"] / (emission * thermal_voltage(temp_c))) * \
        (temp / reference) ** (card["xti"] / emission)


def well_current(card, temp_c, area_um2, perimeter_um, reverse=math.inf):
    """Current from an n-well into the substrate at a reverse bias (V); bottom and sidewall have
    their own emission coefficients."""
    phi_t = thermal_voltage(temp_c)
    bottom = card["js_a_per_um2"] * area_um2 * well_scale(card, temp_c, card["n"])
    side = card["jsw_a_per_um"] * perimeter_um * well_scale(card, temp_c, card["ns"])
    return bottom * (1 - math.exp(-reverse / (card["n"] * phi_t))) + \
        side * (1 - math.exp(-reverse / (card["ns"] * phi_t)))


# Drawn geometry

def netlist_devices(path, pattern):
    """Instance lines of a cell netlist whose name matches pattern, with their key=value fields."""
    path = Path(path)
    if not path.is_file():
        raise FitError(f"{path}: missing")
    devices = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or not re.fullmatch(pattern, fields[0], re.IGNORECASE):
            continue
        nodes = [field for field in fields[1:] if "=" not in field]
        values = {}
        for field in fields[1:]:
            if "=" in field:
                name, text = field.split("=", 1)
                try:
                    values[name.lower()] = float(text)
                except ValueError:
                    raise FitError(f"{path.name}: {fields[0]} has {field}") from None
        devices.append({"name": fields[0], "nodes": nodes, **values})
    return devices


def drawn_geometry(cells):
    """Diffusions of one group, the chain's wells and P_REF's leaking parts, from the typed-out cells."""
    cells = Path(cells)
    units = netlist_devices(cells / "pr_core.spice", r"XP1A\d+")
    if not units:
        raise FitError("pr_core.spice has no group XP1A")
    for unit in units:
        for name in ("w", "ad", "as", "pd", "ps"):
            if name not in unit:
                raise FitError(f"pr_core.spice: {unit['name']} has no {name}")
    units.sort(key=lambda unit: int(re.search(r"\d+$", unit["name"]).group(0)))
    width = units[0]["w"]

    # an inner node holds a drain and the next unit's source; the perimeters lose the gate edge
    inner = [(units[k]["ad"] + units[k + 1]["as"], units[k]["pd"] + units[k + 1]["ps"] - 2 * width)
             for k in range(len(units) - 1)]
    if inner and any(abs(node[0] - inner[0][0]) > 1e-9 or abs(node[1] - inner[0][1]) > 1e-9 for node in inner):
        raise FitError("pr_core.spice: the group's inner diffusions differ, the ladder assumes one size")
    geometry = {"units": len(units),
                "inner_area_um2": inner[0][0] if inner else 0.0,
                "inner_perimeter_um": inner[0][1] if inner else 0.0,
                "end_area_um2": units[-1]["ad"], "end_perimeter_um": units[-1]["pd"] - width}

    wells = netlist_devices(cells / "pr_wells.spice", r"Dnw\d+")
    wells.sort(key=lambda well: int(well["name"][3:]))
    if len(wells) < 2 or any("area" not in well or "pj" not in well for well in wells):
        raise FitError("pr_wells.spice: no n-well diodes with area and pj")
    geometry["wells"] = [(well["area"], well["pj"]) for well in wells]

    reference = netlist_devices(cells / "pr_core.spice", r"XREF\d+")
    if not reference:
        raise FitError("pr_core.spice has no P_REF units")
    # P_REF's drains sit at vss under its well at vref
    geometry["ref_drain_area_um2"] = sum(unit["ad"] for unit in reference)
    geometry["ref_drain_perimeter_um"] = sum(unit["pd"] - unit["w"] for unit in reference)
    well = netlist_devices(cells / "pr_block.spice", r"Dw_ref")
    if len(well) != 1 or "area" not in well[0] or "pj" not in well[0]:
        raise FitError("pr_block.spice: no single Dw_ref with area and pj")
    geometry["ref_well_area_um2"], geometry["ref_well_perimeter_um"] = well[0]["area"], well[0]["pj"]
    return geometry


class Laws:
    """The kit's junction laws on the drawn geometry of one chain."""

    def __init__(self, well, pfet, geometry):
        self.well, self.pfet, self.geometry = well, pfet, geometry

    @property
    def sections(self):
        return len(self.geometry["wells"]) - 1

    def junctions(self, temp_c):
        """(fraction, saturation current) of every p+ diffusion in a group, by its place between
        the outer terminal (0) and m (1)."""
        geometry = self.geometry
        units = geometry["units"]
        inner = pfet_saturation(self.pfet, temp_c, geometry["inner_area_um2"], geometry["inner_perimeter_um"])
        end = pfet_saturation(self.pfet, temp_c, geometry["end_area_um2"], geometry["end_perimeter_um"])
        return [(k / units, inner) for k in range(1, units)] + [(1.0, end)]

    def leak(self, temp_c):
        """Saturated n-well leakage of every chain node, wells at the even nodes."""
        leak = np.zeros(2 * self.sections + 1)
        for index, (area, perimeter) in enumerate(self.geometry["wells"]):
            leak[2 * index] = well_current(self.well, temp_c, area, perimeter)
        return leak

    def reference_leak(self, temp_c):
        """Part of Ibias that leaves P_REF through its well and drains rather than its channel."""
        geometry = self.geometry
        return well_current(self.well, temp_c, geometry["ref_well_area_um2"], geometry["ref_well_perimeter_um"]) \
            + pfet_saturation(self.pfet, temp_c, geometry["ref_drain_area_um2"], geometry["ref_drain_perimeter_um"])

    def chain(self, temp_c, ratio, slope):
        return Chain(2 * self.sections, ratio, slope, thermal_voltage(temp_c), self.junctions(temp_c),
                     self.pfet["njs"], self.leak(temp_c), self.reference_leak(temp_c))


# One group

def group_current(drop, channel, slope, phi_t, junctions=(), emission=1.0):
    """Current from a group's outer terminal, which holds its well, to m for a drop outer minus m,
    as in model/pr_section.va. The channel conducts `channel` at zero drop and its gate drive grows
    with the drop. A diffusion at fraction f of the group sees f of the drop and passes f of its
    current on to the terminals."""
    current = channel * math.exp(drop / (slope * phi_t)) * (1.0 - math.exp(-drop / phi_t))
    for fraction, saturation in junctions:
        current += fraction * saturation * (1.0 - math.exp(-fraction * drop / (emission * phi_t)))
    return current


def group_conductance(drop, channel, slope, phi_t, junctions=(), emission=1.0):
    """Small-signal conductance of a group at a drop, the derivative of group_current."""
    gate = channel * math.exp(drop / (slope * phi_t))
    reverse = math.exp(-drop / phi_t)
    value = (gate * (1.0 - reverse) / slope + gate * reverse) / phi_t
    for fraction, saturation in junctions:
        value += fraction ** 2 * saturation * math.exp(-fraction * drop / (emission * phi_t)) / (emission * phi_t)
    return value


def group_drop(current, channel, slope, phi_t, junctions=(), emission=1.0, limit=1.5):
    """Drop that carries current through a group, by Newton's method inside a bisection bracket;
    the current rises monotonically with the drop."""
    arguments = (channel, slope, phi_t, junctions, emission)
    low, high = -limit, limit
    if not group_current(low, *arguments) <= current <= group_current(high, *arguments):
        raise FitError(f"a current of {current:.3g} A needs more than {limit} V across one group")
    drop = current / group_conductance(0.0, *arguments)
    drop = min(max(drop, low), high)
    for _ in range(100):
        error = group_current(drop, *arguments) - current
        if error < 0:
            low = drop
        else:
            high = drop
        candidate = drop - error / group_conductance(drop, *arguments)
        if not low < candidate < high:
            candidate = 0.5 * (low + high)
        if abs(candidate - drop) < 1e-13:
            return candidate
        drop = candidate
    return drop


# The chain

class Chain:
    """A chain of 2N groups from node 0 (end a) to node 2N (end b), alternately wells at the upper
    and lower node. leak[j] leaves node j for the substrate. The channel takes ratio times P_REF's
    channel current, which is Ibias less reference_leak."""

    def __init__(self, groups, ratio, slope, phi_t, junctions=(), emission=1.0, leak=None, reference_leak=0.0):
        if groups < 2 or groups % 2:
            raise FitError(f"a chain has an even number of groups, not {groups}")
        self.groups = groups
        self.ratio, self.slope, self.phi_t = ratio, slope, phi_t
        self.junctions, self.emission = list(junctions), emission
        self.leak = np.zeros(groups + 1) if leak is None else np.asarray(leak, dtype=float)
        if self.leak.shape != (groups + 1,):
            raise FitError(f"{groups + 1} leakage currents needed (nodes 0 to {groups}), got {self.leak.shape}")
        self.reference_leak = reference_leak

    def channel(self, ibias):
        reference = ibias - self.reference_leak
        if not reference > 0:
            raise FitError(f"Ibias {ibias:.3g} A is under P_REF's own leakage {self.reference_leak:.3g} A")
        return self.ratio * reference

    def _arguments(self, ibias):
        return self.channel(ibias), self.slope, self.phi_t, self.junctions, self.emission

    def _drop(self, index, current, ibias):
        # group index runs from node index to index + 1; even groups hold their well at the upper node
        if index % 2 == 0:
            return group_drop(current, *self._arguments(ibias))
        return -group_drop(-current, *self._arguments(ibias))

    def voltages(self, end_current, ibias, v_b):
        """Node voltages for a current end_current flowing out of the chain at end b held at v_b;
        each group carries end_current and every leakage below it."""
        nodes = np.zeros(self.groups + 1)
        nodes[-1] = v_b
        current = end_current
        for index in range(self.groups - 1, -1, -1):
            current += self.leak[index + 1]
            nodes[index] = nodes[index + 1] + self._drop(index, current, ibias)
        return nodes

    def end_current(self, v_a, v_b, ibias):
        """Current out of end b when both ends are held, found by bisection on the end current."""
        def error(current):
            return self.voltages(current, ibias, v_b)[0] - v_a
        low, high = -1e-9, 1e-9
        if error(low) > 0 or error(high) < 0:
            raise FitError("no end current in +-1 nA holds the chain's ends")
        for _ in range(200):
            middle = 0.5 * (low + high)
            if error(middle) < 0:
                low = middle
            else:
                high = middle
            if high - low < 1e-9 * abs(middle) + 1e-24:
                break
        return 0.5 * (low + high)

    def floating_end(self, v_a, ibias):
        """Voltage of end b when it floats and only its own well leakage leaves it."""
        return v_a - self.voltages(0.0, ibias, 0.0)[0]

    def conductances(self, v_a, ibias):
        """Small-signal conductance of every group with end b floating on its leakage."""
        nodes = self.voltages(0.0, ibias, self.floating_end(v_a, ibias))
        values = []
        for index in range(self.groups):
            drop = nodes[index] - nodes[index + 1]
            outer_drop = drop if index % 2 == 0 else -drop
            values.append(group_conductance(outer_drop, *self._arguments(ibias)))
        return np.array(values)

    def resistance(self, v_a, ibias):
        """Small-signal resistance from end a to end b at the floating operating point."""
        return float(np.sum(1.0 / self.conductances(v_a, ibias)))


# Fits

def nelder_mead(function, start, scale, iterations=400, tolerance=1e-10):
    """Minimum of function near start, by the simplex method."""
    points = [np.array(start, dtype=float)]
    for index, size in enumerate(scale):
        point = np.array(start, dtype=float)
        point[index] += size
        points.append(point)
    values = [function(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        if abs(values[-1] - values[0]) < tolerance:
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = function(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = function(expanded)
            if expanded_value < value:
                points[-1], values[-1] = expanded, expanded_value
            else:
                points[-1], values[-1] = reflected, value
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = function(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                for index in range(1, len(points)):
                    points[index] = points[0] + 0.5 * (points[index] - points[0])
                    values[index] = function(points[index])
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_chain(laws, temp_c, settings, large):
    """ratio and slope of one chain from its block run at temp_c; the junctions and wells follow
    the kit's laws and are not fitted.

    settings: one (ibias, v_a, resistance) a setting, the small-signal resistance measured with
    end b floating on its leakage. large: (ibias, v_a, v_b, current) with a large drop held across
    the chain, which sets the slope factor."""
    if len(settings) < 2:
        raise FitError("the chain fit needs at least two settings")
    for ibias, v_a, resistance in settings:
        if not (ibias > 0 and resistance > 0 and math.isfinite(v_a)):
            raise FitError(f"a setting has Ibias {ibias:.3g} A, v_a {v_a:.3g} V and resistance {resistance:.3g} Ohm")
    ibias, v_a, v_b, current = large
    if not (ibias > 0 and current > 0 and math.isfinite(v_a) and math.isfinite(v_b)):
        raise FitError(f"the large drop has Ibias {ibias:.3g} A and current {current:.3g} A")

    # start from zero drop, where a group conducts ratio Ibias / phi_t
    groups = 2 * laws.sections
    phi_t = thermal_voltage(temp_c)
    ratio0 = float(np.mean([groups * phi_t / (resistance * ibias) for ibias, _, resistance in settings]))

    def model(params):
        return laws.chain(temp_c, math.exp(params[0]), 1.0 + math.exp(params[1]))

    def error(params):
        try:
            chain = model(params)
            total = 0.0
            for ibias, v_a, resistance in settings:
                total += math.log(chain.resistance(v_a, ibias) / resistance) ** 2
            ibias, v_a, v_b, current = large
            total += math.log(chain.end_current(v_a, v_b, ibias) / current) ** 2
            return total
        except (FitError, ValueError, OverflowError, ZeroDivisionError):
            return 1e9

    best, value = nelder_mead(error, [math.log(ratio0), math.log(0.5)], [0.2, 0.5])
    best, value = nelder_mead(error, best, [0.05, 0.1])
    if value >= 1e9:
        raise FitError("the chain model has no solution at the measured operating points")
    chain = model(best)
    return {"ratio": chain.ratio, "slope": chain.slope, "residual": value}


# Capacitances

CAPACITANCES = ("c_node", "c_junction")


def ladder_admittance(conductances, capacitances, frequencies):
    """Current into end b, held at AC ground, for 1 V at end a, of the linear ladder of the model:
    each group's conductance, its inner diffusions to its well (c_junction, between the outer and
    the middle node), and every inner node's capacitance to ground (c_node)."""
    conductances = np.asarray(conductances, dtype=float)
    groups = len(conductances)
    c_node, c_junction = (capacitances[name] for name in CAPACITANCES)
    result = []
    for frequency in frequencies:
        s = 2j * math.pi * frequency
        matrix = np.zeros((groups + 1, groups + 1), dtype=complex)
        for index, conductance in enumerate(conductances):
            outer, inner = (index, index + 1) if index % 2 == 0 else (index + 1, index)
            for first, second, value in ((index, index + 1, conductance), (outer, inner, s * c_junction)):
                matrix[first, first] += value
                matrix[second, second] += value
                matrix[first, second] -= value
                matrix[second, first] -= value
        for node in range(1, groups):
            matrix[node, node] += s * c_node
        voltages = np.zeros(groups + 1, dtype=complex)
        voltages[0] = 1.0
        inner_nodes = slice(1, groups)
        voltages[inner_nodes] = np.linalg.solve(matrix[inner_nodes, inner_nodes], -matrix[inner_nodes, 0])
        # the held end's source supplies the row's current, so the end takes in its negative
        result.append(-(matrix[groups, :groups] @ voltages[:groups]))
    return np.array(result)


def fit_capacitances(conductances, frequencies, measured, start=10e-15):
    """The capacitances of the ladder that give the measured transfer admittance of a chain."""
    measured = np.asarray(measured, dtype=complex)
    if len(measured) != len(frequencies) or len(measured) < 4:
        raise FitError("the capacitance fit needs at least four frequencies")
    if not np.all(np.isfinite(measured)) or np.any(measured == 0):
        raise FitError("the chain's transfer admittance has a zero or non-finite point")

    def values(params):
        return dict(zip(CAPACITANCES, (start * math.exp(param) for param in params)))

    def error(params):
        model = ladder_admittance(conductances, values(params), frequencies)
        return float(np.sum(np.abs(model / measured - 1) ** 2))

    best, value = nelder_mead(error, [0.0, 0.0], [1.0, 1.0], iterations=1000)
    best, value = nelder_mead(error, best, [0.3, 0.3], iterations=1000)
    return values(best), value
