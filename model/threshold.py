"""Cathode-referred threshold and its spread"""

import math
import re
from dataclasses import dataclass

import numpy as np

BOLTZMANN_OVER_CHARGE = 8.617333e-5
SHEET_SIGMA = 0.05
NPN_AREA_SIGMA = 0.10
NPN_PER_SIDE = 16
RESISTOR = re.compile(r"^(X\S+)\s+(\S+)\s+(\S+)\s+\S+\s+(rhigh|rppd|rsil)\b(.*)$", re.IGNORECASE)
SIZE = re.compile(r"\b([wl])\s*=\s*([0-9.eE+-]+)(u?)", re.IGNORECASE)


class LadderError(Exception):
    """A ladder that can't be read or solved."""


@dataclass
class Resistor:
    name: str
    plus: str
    minus: str
    kind: str
    width_um: float
    length_um: float

    @property
    def area_um2(self):
        return self.width_um * self.length_um

    @property
    def sigma(self):
        # relative sigma of one device from the sheet-resistance mismatch
        return SHEET_SIGMA / math.sqrt(self.area_um2)


def read_resistors(text, subckt):
    """Resistors of one subcircuit in a netlist, with their sizes in um."""
    inside, found = False, []
    for raw in text.splitlines():
        line = raw.strip()
        lowered = line.lower()
        if lowered.startswith(".subckt"):
            inside = lowered.split()[1] == subckt.lower()
            continue
        if lowered.startswith(".ends"):
            inside = False
            continue
        match = RESISTOR.match(line) if inside else None
        if not match:
            continue
        sizes = {key.lower(): float(value) for key, value, _ in SIZE.findall(match.group(5))}
        if "w" not in sizes or "l" not in sizes:
            raise LadderError(f"{match.group(1)} has no w or l")
        found.append(Resistor(match.group(1), match.group(2).lower(), match.group(3).lower(),
                              match.group(4).lower(), sizes["w"], sizes["l"]))
    if not found:
        raise LadderError(f"no resistor in {subckt}")
    return found


def node_voltages(resistors, values, fixed):
    """Node voltages of a resistor network with some nodes held at given voltages."""
    nodes = sorted({r.plus for r in resistors} | {r.minus for r in resistors})
    free = [node for node in nodes if node not in fixed]
    index = {node: i for i, node in enumerate(free)}
    conductance = np.zeros((len(free), len(free)))
    current = np.zeros(len(free))
    for resistor, value in zip(resistors, values):
        g = 1.0 / value
        for here, there in ((resistor.plus, resistor.minus), (resistor.minus, resistor.plus)):
            if here not in index:
                continue
            conductance[index[here], index[here]] += g
            if there in index:
                conductance[index[here], index[there]] -= g
            else:
                current[index[here]] += g * fixed[there]
    try:
        solved = np.linalg.solve(conductance, current)
    except np.linalg.LinAlgError as error:
        raise LadderError("the ladder has a floating node") from error
    voltages = dict(fixed)
    voltages.update({node: float(solved[index[node]]) for node in free})
    return voltages


def ratio(resistors, values, top, tap, bottom="vss"):
    """Tap voltage over top voltage with the bottom at 0 V."""
    voltages = node_voltages(resistors, values, {top: 1.0, bottom: 0.0})
    if tap not in voltages:
        raise LadderError(f"no node {tap} in the ladder")
    return voltages[tap]


def thevenin(resistors, values, top, tap, bottom="vss"):
    """Source resistance at a tap with the top and bottom held at 0 V."""
    if tap not in {r.plus for r in resistors} | {r.minus for r in resistors}:
        raise LadderError(f"no node {tap} in the ladder")

    # drive the tap from 1 V through 1 Ohm: it then sits at R/(R + 1)
    probe = [*resistors, Resistor("probe", tap, "probe_node", "ideal", 1.0, 1.0)]
    held = node_voltages(probe, [*values, 1.0], {top: 0.0, bottom: 0.0, "probe_node": 1.0})
    share = held[tap]
    return share / (1.0 - share)


def ratio_sigma(resistors, values, top, tap, bottom="vss"):
    """Sigma of a ladder ratio from every device's own mismatch."""
    nominal = ratio(resistors, values, top, tap, bottom)
    total = 0.0
    for index, resistor in enumerate(resistors):
        moved = list(values)
        moved[index] *= 1.001
        slope = (ratio(resistors, moved, top, tap, bottom) - nominal) / math.log(1.001)
        total += (slope * resistor.sigma) ** 2
    return math.sqrt(total)


def npn_sigma_v(temp_c):
    """Offset sigma of the input pair: 10% area sigma on each of 16 devices a side."""
    thermal = BOLTZMANN_OVER_CHARGE * (temp_c + 273.15)
    side = thermal * NPN_AREA_SIGMA / math.sqrt(NPN_PER_SIDE)
    return math.sqrt(2.0) * side


@dataclass
class Threshold:
    trip_v: float
    distance_mv: float
    offset_mv: float
    sigma_mv: float


def cathode_threshold(vrec, keeper_drop, replica_drop, sense_ratio, ref_ratio, base_sense, base_ref,
                      sense_source, ref_source, sense_ratio_sigma, ref_ratio_sigma, npn_sigma):
    """Threshold at the cathode, its distance below the rest level and its sigma."""
    rest = vrec - keeper_drop
    ref = ref_ratio * (vrec - replica_drop) - base_ref * ref_source
    trip = (ref + base_sense * sense_source) / sense_ratio
    distance = rest - trip
    sigma = math.sqrt((trip * sense_ratio_sigma / sense_ratio) ** 2
                      + (trip * ref_ratio_sigma / ref_ratio) ** 2
                      + (npn_sigma / sense_ratio) ** 2)
    return Threshold(trip, distance * 1e3, (0.1 - distance) * 1e3, sigma * 1e3)


def ladder(resistors, top, bottom="vss"):
    """The resistors reachable from `top` without passing through `bottom`."""
    chosen, reached, frontier = [], {top}, [top]
    while frontier:
        node = frontier.pop()
        for resistor in resistors:
            if resistor in chosen or node not in (resistor.plus, resistor.minus):
                continue
            chosen.append(resistor)
            other = resistor.minus if resistor.plus == node else resistor.plus
            if other != bottom and other not in reached:
                reached.add(other)
                frontier.append(other)
    if not chosen:
        raise LadderError(f"no resistor hangs from {top}")
    return chosen
