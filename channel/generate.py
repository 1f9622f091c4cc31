import argparse
import dataclasses
import math
from dataclasses import dataclass
from pathlib import Path

import numpy as np
import scipy.optimize
import scipy.sparse
import scipy.sparse.linalg

ROOT = Path(__file__).resolve().parent.parent
NETLIST = ROOT / "channel" / "channel.sp"
PLOT = ROOT / "doc" / "channel_loss.png"

EPS0 = 8.8541878128e-12
MU0 = 4e-7 * math.pi
LIGHT = 299792458.0
RHO_COPPER = 1.72e-8

# conductor order across the cross-section, and the subcircuit's port order
CONDUCTORS = ["next_p", "next_n", "victim_p", "victim_n", "fext_p", "fext_n"]
PORTS = ["txp", "txn", "rxp", "rxn", "next_txp", "next_txn", "next_rxp", "next_rxn",
         "fext_txp", "fext_txn", "fext_rxp", "fext_rxn"]
TX_PORT = {"victim_p": 0, "victim_n": 1, "next_p": 4, "next_n": 5, "fext_p": 8, "fext_n": 9}
RX_PORT = {"victim_p": 2, "victim_n": 3, "next_p": 6, "next_n": 7, "fext_p": 10, "fext_n": 11}
VICTIM = (2, 3)
AGGRESSORS = (0, 1, 4, 5)

# skin and dielectric relaxation corners of the ladder branches
SKIN_CORNERS = np.array([0.05e9, 0.5e9, 3e9, 20e9])
DEBYE_CORNERS = np.array([0.3e9, 2.5e9, 20e9])
REFERENCE_FREQUENCY = 4e9
LOSS_TARGET = 6.0
SECTION_DELAY = 10e-12
PRUNE = 1e-3
LOSS_STRIDE = 6

# coupling between the series inductors of neighbouring sections, as a fraction of a section's inductance
LONGITUDINAL = 1 / 12
BOARD_LENGTH = 142e-3


@dataclass
class Segment:
    name: str
    kind: str
    width: float
    gap: float
    pair_pitch: float
    thickness: float
    height: float
    dk: float
    df: float
    roughness: float
    length: float
    grid: float

    def centres(self):
        pair = np.array([-0.5, 0.5]) * (self.width + self.gap)
        return np.concatenate([pair - self.pair_pitch, pair, pair + self.pair_pitch])


def segments(board_length=None):
    package = Segment("package", "stripline", width=12e-6, gap=30e-6, pair_pitch=90e-6, thickness=10e-6,
                      height=25e-6, dk=3.3, df=0.005, roughness=0.3e-6, length=25e-3, grid=1e-6)
    board = Segment("board", "microstrip", width=75e-6, gap=125e-6, pair_pitch=600e-6, thickness=25e-6,
                    height=50e-6, dk=4.0, df=0.02, roughness=1.2e-6, length=BOARD_LENGTH if board_length is None else board_length,
                    grid=5e-6)
    return [board, package]


def field_solve(segment, dk):
    """Maxwell capacitance matrix per metre by finite differences on a uniform grid, enclosed in a grounded box."""
    step = segment.grid
    centres = segment.centres()
    margin = 8 * segment.height
    left = centres[0] - segment.width / 2 - margin
    nx = int(round((centres[-1] - centres[0] + segment.width + 2 * margin) / step)) + 1
    if segment.kind == "stripline":
        top = 2 * segment.height + segment.thickness
    else:
        top = segment.height + segment.thickness + 10 * segment.height
    ny = int(round(top / step)) + 1

    # cell permittivity
    cell_y = (np.arange(ny - 1) + 0.5) * step
    permittivity = np.ones((nx - 1, ny - 1))
    if segment.kind == "stripline":
        permittivity[:] = dk
    else:
        permittivity[:, cell_y < segment.height] = dk

    # edge weights of the 5-point operator
    padded = np.pad(permittivity, ((0, 0), (1, 1)), constant_values=np.nan)
    horizontal = np.nanmean(np.stack([padded[:, :-1], padded[:, 1:]]), axis=0)
    padded = np.pad(permittivity, ((1, 1), (0, 0)), constant_values=np.nan)
    vertical = np.nanmean(np.stack([padded[:-1, :], padded[1:, :]]), axis=0)
    index = np.arange(nx * ny).reshape(nx, ny)
    first = np.concatenate([index[:-1, :].ravel(), index[:, :-1].ravel()])
    second = np.concatenate([index[1:, :].ravel(), index[:, 1:].ravel()])
    weight = np.concatenate([horizontal.ravel(), vertical.ravel()])
    size = nx * ny
    operator = scipy.sparse.coo_matrix(
        (np.concatenate([weight, weight, -weight, -weight]),
         (np.concatenate([first, second, first, second]), np.concatenate([first, second, second, first]))),
        shape=(size, size)).tocsr()

    # conductors and the grounded box
    x = left + np.arange(nx) * step
    y = np.arange(ny) * step
    owner = np.full((nx, ny), -1)
    owner[[0, -1], :] = 6
    owner[:, [0, -1]] = 6
    for number, centre in enumerate(centres):
        inside_x = np.abs(x - centre) <= segment.width / 2 + step / 4
        inside_y = (y >= segment.height - step / 4) & (y <= segment.height + segment.thickness + step / 4)
        owner[np.ix_(inside_x, inside_y)] = number
    owner = owner.ravel()
    free = np.flatnonzero(owner < 0)
    fixed = np.flatnonzero(owner >= 0)
    solver = scipy.sparse.linalg.splu(operator[free][:, free].tocsc())
    coupling = operator[free][:, fixed]
    capacitance = np.zeros((6, 6))
    for number in range(6):
        potential = np.zeros(size)
        potential[owner == number] = 1.0
        potential[free] = solver.solve(-(coupling @ potential[fixed]))
        charge = operator @ potential
        capacitance[:, number] = [EPS0 * charge[owner == other].sum() for other in range(6)]
    return (capacitance + capacitance.T) / 2


def surface_resistance(frequency):
    return np.sqrt(math.pi * np.asarray(frequency) * MU0 * RHO_COPPER)


def roughness_factor(frequency, roughness):
    depth = np.sqrt(RHO_COPPER / (math.pi * np.maximum(frequency, 1.0) * MU0))
    return 1 + (2 / math.pi) * np.arctan(1.4 * (roughness / depth) ** 2)


def target_resistance(line, frequency):
    """Skin-effect resistance per conductor, the law that the ladder branches are fitted to."""
    alternating = surface_resistance(frequency) * line["skin_factor"] * roughness_factor(frequency, line["roughness"])
    return np.sqrt(line["rdc"] ** 2 + alternating ** 2)


def fit_skin(line, section_delay=0.0):
    """Parallel R-L branches in series with Rdc, fitted to the skin-effect resistance from 10 MHz to 20 GHz.

    For the ladder the target is lowered by (omega*delay)^2/12 of a section and fitted to 12 GHz. The shunt arms
    carry only the inductive part of the phase correction, and without this the ladder's conductor loss comes out
    that much high.
    """
    top = 1.2e10 if section_delay else 2e10
    frequency = np.geomspace(1e7, top, 200)
    ratio = (frequency[:, None] / SKIN_CORNERS[None, :]) ** 2
    basis = ratio / (1 + ratio)
    scale = target_resistance(line, frequency)
    target = scale * (1 - (2 * math.pi * frequency * section_delay) ** 2 / 12)
    weights, _ = scipy.optimize.nnls(basis / scale[:, None], (target - line["rdc"]) / scale)
    return weights


def fit_debye(loss_tangent):
    """Weights of series R-C relaxation branches, as fractions of the lossy capacitance, for a flat loss tangent.

    Below 300 MHz the fitted loss tangent falls off, where the dielectric loss is small beside the conductor loss.
    """
    frequency = np.geomspace(3e8, 2e10, 200)
    x = frequency[:, None] / DEBYE_CORNERS[None, :]
    weights, _ = scipy.optimize.nnls(x / (1 + x ** 2), np.full(frequency.size, loss_tangent))
    return weights


def prune(matrix):
    diagonal = np.sqrt(np.outer(np.diag(matrix), np.diag(matrix)))
    kept = np.where(np.abs(matrix) >= PRUNE * diagonal, matrix, 0.0)
    np.fill_diagonal(kept, np.diag(matrix))
    return kept


def victim_only(matrix):
    """Dielectric loss is kept on the victim's ground and intra-pair capacitances only."""
    kept = np.zeros_like(matrix)
    kept[2, 3] = kept[3, 2] = matrix[2, 3]
    kept[2, 2] = matrix[2].sum() - matrix[2, 3]
    kept[3, 3] = matrix[3].sum() - matrix[2, 3]
    return kept


def solve_segment(segment):
    """Per-metre description of one segment from its cross-section."""
    capacitance = field_solve(segment, segment.dk)
    air = field_solve(segment, 1.0)
    if segment.kind == "stripline":
        lossy = capacitance
    else:
        lossy = (field_solve(segment, segment.dk * 1.01) - capacitance) / 0.01
    inductance = np.linalg.inv(air) / LIGHT ** 2

    # Wheeler's incremental inductance rule: every metal wall recedes by one grid step
    step = segment.grid
    receded = dataclasses.replace(segment, width=segment.width - 2 * step, gap=segment.gap + 2 * step,
                                  thickness=segment.thickness - 2 * step, height=segment.height + 2 * step)
    receded_inductance = np.linalg.inv(field_solve(receded, 1.0)) / LIGHT ** 2
    increment = (receded_inductance - inductance) / (MU0 * step)

    return {
        "name": segment.name,
        "length": segment.length,
        "dk": segment.dk,
        "df": segment.df,
        "roughness": segment.roughness,
        "rdc": RHO_COPPER / (segment.width * segment.thickness),
        # the odd mode of each pair sees R11 - R12, so each conductor carries that
        "skin_factor": increment[2, 2] - increment[2, 3],
        "inductance": prune(inductance),
        "capacitance": prune(capacitance),
        "lossy_capacitance": victim_only(prune(lossy)),
    }


def description(board_length=None):
    lines = [solve_segment(segment) for segment in segments(board_length)]
    for line in lines:
        line["skin_weights"] = fit_skin(line)
        line["debye_weights"] = fit_debye(line["df"])
        delay = np.sqrt(np.max(np.linalg.eigvals(line["inductance"] @ line["capacitance"]).real))
        line["sections"] = int(math.ceil(line["length"] * delay / SECTION_DELAY))
        line["ladder_skin_weights"] = fit_skin(line, delay * line["length"] / line["sections"])

        # aggressors: a constant resistance that gives their pair the victim's loss at the reference frequency
        odd = np.array([0, 0, 1, -1, 0, 0]) / math.sqrt(2)
        resistance = skin_impedance(line["skin_weights"], line["rdc"], [REFERENCE_FREQUENCY])[0].real
        conductance = (odd @ shunt_admittance(line, [REFERENCE_FREQUENCY])[0] @ odd).real
        line["aggressor_resistance"] = resistance + conductance * (differential_impedance(line) / 2) ** 2
        line["aggressor_inductance"] = internal_inductance(line["skin_weights"])
    return lines


def validate(lines):
    """Raise on a description that cannot be a passive line."""
    if not lines:
        raise ValueError("channel description has no segments")
    required = ("name", "length", "rdc", "skin_factor", "df", "dk", "roughness", "inductance", "capacitance",
                "lossy_capacitance", "skin_weights", "ladder_skin_weights", "debye_weights", "sections",
                "aggressor_resistance", "aggressor_inductance")
    for line in lines:
        missing = [key for key in required if key not in line]
        if missing:
            raise ValueError(f"segment {line.get('name', '?')}: missing {', '.join(missing)}")
        for key in ("length", "rdc", "skin_factor", "df", "dk", "roughness", "aggressor_resistance", "aggressor_inductance"):
            value = line[key]
            if not np.isfinite(value) or value < 0 or (key in ("length", "rdc", "dk") and value == 0):
                raise ValueError(f"segment {line['name']}: {key} = {value} is not a positive number")
        for key in ("inductance", "capacitance", "lossy_capacitance"):
            matrix = np.asarray(line[key], dtype=float)
            if matrix.shape != (6, 6) or not np.all(np.isfinite(matrix)):
                raise ValueError(f"segment {line['name']}: {key} is not a finite 6x6 matrix")
            definite = matrix if key != "lossy_capacitance" else matrix[2:4, 2:4]
            if np.any(np.diag(definite) <= 0) or np.min(np.linalg.eigvalsh((definite + definite.T) / 2)) <= 0:
                raise ValueError(f"segment {line['name']}: {key} is not positive definite")
            outside = matrix[~np.eye(6, dtype=bool)]
            if key == "inductance" and np.any(outside < 0):
                raise ValueError(f"segment {line['name']}: inductance has a negative mutual term")
            if key != "inductance" and np.any(outside > 0):
                raise ValueError(f"segment {line['name']}: {key} has a negative coupling capacitance")
        for key in ("skin_weights", "ladder_skin_weights", "debye_weights"):
            weights = np.asarray(line[key], dtype=float)
            if not np.all(np.isfinite(weights)) or np.any(weights < 0):
                raise ValueError(f"segment {line['name']}: {key} has a negative or missing value")
        if int(line["sections"]) < 1:
            raise ValueError(f"segment {line['name']}: no ladder sections")
    return lines


def skin_impedance(weights, rdc, frequency):
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    inductance = weights / (2 * math.pi * SKIN_CORNERS)
    return rdc + (1j * omega[:, None] * inductance * weights / (weights + 1j * omega[:, None] * inductance + 1e-300)).sum(axis=1)


def internal_inductance(weights, frequency=REFERENCE_FREQUENCY):
    return float(np.sum(weights / (2 * math.pi * SKIN_CORNERS) / (1 + (frequency / SKIN_CORNERS) ** 2)))


def series_impedance(line, frequency):
    """Per-metre series impedance, as the ladder builds it. Only the victim pair has skin-effect branches."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    conductor = np.empty((omega.size, 6), dtype=complex)
    conductor[:, list(VICTIM)] = skin_impedance(line["skin_weights"], line["rdc"], frequency)[:, None]
    conductor[:, list(AGGRESSORS)] = (line["aggressor_resistance"] + 1j * omega * line["aggressor_inductance"])[:, None]
    return conductor[:, :, None] * np.eye(6) + 1j * omega[:, None, None] * line["inductance"]


def debye_terms(line, frequency):
    tau = 1 / (2 * math.pi * DEBYE_CORNERS)
    relax = 1 / (1 + 1j * 2 * math.pi * np.asarray(frequency, dtype=float)[:, None] * tau)
    reference = (1 / (1 + 1j * 2 * math.pi * REFERENCE_FREQUENCY * tau)).real
    return line["debye_weights"] * (relax - reference)


def shunt_admittance(line, frequency):
    """Per-metre shunt admittance, as the ladder builds it. Dk is met exactly at the reference frequency."""
    omega = 2 * math.pi * np.asarray(frequency, dtype=float)
    dispersion = debye_terms(line, frequency).sum(axis=1)
    return 1j * omega[:, None, None] * (line["capacitance"] + dispersion[:, None, None] * line["lossy_capacitance"])


def chain(line, frequency):
    """Chain matrix from the far end to the near end, from the eigenvalues of ZY."""
    impedance = series_impedance(line, frequency)
    admittance = shunt_admittance(line, frequency)
    length = line["length"]
    eigenvalues, vectors = np.linalg.eig(impedance @ admittance)
    inverse = np.linalg.inv(vectors)
    root = np.sqrt(eigenvalues.astype(complex)) * length
    safe = np.where(root == 0, 1.0, root)
    hyperbolic = vectors @ (np.cosh(root)[..., None] * inverse)
    shape = vectors @ (np.where(root == 0, 1.0, np.sinh(root) / safe)[..., None] * length * inverse)
    transpose = np.swapaxes
    return np.block([[hyperbolic, shape @ impedance], [transpose(shape, -1, -2) @ admittance, transpose(hyperbolic, -1, -2)]])


def admittance_parameters(lines, frequency):
    """12-port admittance matrix of the cascade, in the subcircuit's port order."""
    frequency = np.asarray(frequency, dtype=float)
    total = np.broadcast_to(np.eye(12, dtype=complex), (frequency.size, 12, 12))
    for line in validate(lines):
        total = total @ chain(line, frequency)
    a, b, c, d = total[:, :6, :6], total[:, :6, 6:], total[:, 6:, :6], total[:, 6:, 6:]
    b_inverse = np.linalg.inv(b)
    conductor_order = np.block([[d @ b_inverse, c - d @ b_inverse @ a], [-b_inverse, b_inverse @ a]])
    order = [TX_PORT[name] for name in CONDUCTORS] + [RX_PORT[name] for name in CONDUCTORS]
    ports = np.empty_like(conductor_order)
    ports[:, np.ix_(order, order)[0], np.ix_(order, order)[1]] = conductor_order
    return ports


def network(lines, frequency, reference=50.0):
    """scikit-rf network of the cascade, single-ended ports in the subcircuit's order."""
    import skrf
    admittance = admittance_parameters(lines, frequency)
    identity = np.eye(12)
    scattering = (identity - reference * admittance) @ np.linalg.inv(identity + reference * admittance)
    return skrf.Network(frequency=skrf.Frequency.from_f(np.asarray(frequency), unit="hz"), s=scattering, z0=reference,
                        name="channel")


def differential(scattering, receive, drive):
    """Mixed-mode Sdd between two pairs, each given as (p port, n port)."""
    (rp, rn), (dp, dn) = receive, drive
    return 0.5 * (scattering[:, rp, dp] - scattering[:, rp, dn] - scattering[:, rn, dp] + scattering[:, rn, dn])


VICTIM_TX = (0, 1)
VICTIM_RX = (2, 3)
NEXT_RX = (6, 7)
FEXT_TX = (8, 9)


def loss_db(lines, frequency=REFERENCE_FREQUENCY):
    scattering = network(lines, np.atleast_1d(frequency)).s
    return -20 * np.log10(np.abs(differential(scattering, VICTIM_RX, VICTIM_TX)))


def elements(matrix):
    """Ground and coupling elements of a Maxwell capacitance matrix."""
    ground = matrix.sum(axis=1)
    coupling = [(i, m, -matrix[i, m]) for i in range(6) for m in range(i + 1, 6) if matrix[i, m] != 0]
    return ground, coupling


def number(value):
    return f"{value:.6g}"


def ladder(lines):
    """The subcircuit text of the cascade as an RLGC ladder of symmetric pi sections.

    Each series inductor is coupled to those of the neighbouring sections by a twelfth of a section's inductance
    matrix. That puts a negative inductance in series with every shunt capacitance, which cancels the lumped
    ladder's phase error to fourth order in the section's electrical length.

    The resistance, skin and dielectric branches of LOSS_STRIDE neighbouring sections are lumped into the group's
    middle section and middle boundary, to keep the transient's unknowns down. The reactance that the lumped
    branches carry at the reference frequency is taken back from the lumped section and node and spread over the
    group, so that the ladder stays uniform there and has no stop band at the group's period.
    """
    validate(lines)
    omega = 2 * math.pi * REFERENCE_FREQUENCY
    tau = 1 / (2 * math.pi * DEBYE_CORNERS)
    reference = (1 / (1 + 1j * omega * tau)).real

    # sections and their loss groups
    sections = []
    shunts = []
    for segment, line in enumerate(lines):
        count = int(line["sections"])
        step = line["length"] / count
        internal = np.zeros((6, 6))
        internal[VICTIM, VICTIM] = internal_inductance(line["ladder_skin_weights"])
        uniform = line["inductance"] + internal
        uniform[AGGRESSORS, AGGRESSORS] += line["aggressor_inductance"]
        for first in range(0, count, LOSS_STRIDE):
            size = min(LOSS_STRIDE, count - first)
            for offset in range(size):
                lumped = size if offset == size // 2 else 0
                inductance = uniform * step - lumped * internal * step
                sections.append({"line": line, "step": step, "lumped": lumped, "segment": segment,
                                 "inductance": inductance, "mutual": uniform * step * LONGITUDINAL})
            shunts.append((len(sections) - size + size / 2, size * step * line["debye_weights"][:, None, None] * line["lossy_capacitance"]))
    boundaries = len(sections) + 1

    # series inductance of each section, less what its coupling to the neighbouring sections adds
    for index, section in enumerate(sections):
        for other in (index - 1, index + 1):
            if 0 <= other < len(sections) and sections[other]["segment"] == section["segment"]:
                section["inductance"] = section["inductance"] - section["mutual"]
        if np.min(np.linalg.eigvalsh(section["inductance"])) <= 0:
            raise ValueError(f"section {index}: inductance matrix not positive definite after lumping")

    # dielectric branch matrices at each boundary
    branches = np.zeros((boundaries, len(DEBYE_CORNERS), 6, 6))
    for position, lumped in shunts:
        if position == int(position):
            branches[int(position)] += lumped
        else:
            branches[int(position)] += lumped / 2
            branches[int(position) + 1] += lumped / 2
    capacitance = np.zeros((boundaries, 6, 6))
    for index, section in enumerate(sections):
        for boundary in (index, index + 1):
            capacitance[boundary] += section["line"]["capacitance"] * section["step"] / 2
    fixed = capacitance - np.einsum("k,bkij->bij", reference, branches)

    def node(boundary, conductor):
        if boundary == 0:
            return PORTS[TX_PORT[CONDUCTORS[conductor]]]
        if boundary == boundaries - 1:
            return PORTS[RX_PORT[CONDUCTORS[conductor]]]
        return f"n{boundary}_{conductor}"

    text = ["* generated by channel/generate.py, do not edit",
            f".subckt channel {' '.join(PORTS)}"]
    for index, section in enumerate(sections):
        line, step, lumped = section["line"], section["step"], section["lumped"]
        text.append(f"* section {index} {line['name']} {number(step * 1e3)} mm")
        inductance = section["inductance"]
        skin = line["ladder_skin_weights"] * step * lumped
        for conductor in range(6):
            start, end = node(index, conductor), node(index + 1, conductor)
            if not lumped:
                text.append(f"L{index}_{conductor} {start} {end} {number(inductance[conductor, conductor])}")
                continue
            if conductor in AGGRESSORS:
                text.append(f"R{index}_{conductor} {start} s{index}_{conductor} {number(line['aggressor_resistance'] * step * lumped)}")
                text.append(f"L{index}_{conductor} s{index}_{conductor} {end} {number(inductance[conductor, conductor])}")
                continue
            inner = [f"s{index}_{conductor}_{k}" for k in range(len(SKIN_CORNERS) + 1)]
            chain_nodes = [start] + inner + [end]
            text.append(f"R{index}_{conductor} {chain_nodes[0]} {chain_nodes[1]} {number(line['rdc'] * step * lumped)}")
            text.append(f"L{index}_{conductor} {chain_nodes[1]} {chain_nodes[2]} {number(inductance[conductor, conductor])}")
            for k in range(len(SKIN_CORNERS)):
                text.append(f"RS{index}_{conductor}_{k} {chain_nodes[2 + k]} {chain_nodes[3 + k]} {number(skin[k])}")
                text.append(f"LS{index}_{conductor}_{k} {chain_nodes[2 + k]} {chain_nodes[3 + k]} "
                            f"{number(skin[k] / (2 * math.pi * SKIN_CORNERS[k]))}")
        for i in range(6):
            for m in range(i + 1, 6):
                if inductance[i, m] != 0:
                    coefficient = inductance[i, m] / math.sqrt(inductance[i, i] * inductance[m, m])
                    text.append(f"K{index}_{i}_{m} L{index}_{i} L{index}_{m} {number(coefficient)}")
        if index + 1 < len(sections) and sections[index + 1]["segment"] == section["segment"]:
            mutual = section["mutual"]
            following = sections[index + 1]["inductance"]
            for i in range(6):
                for m in range(6):
                    if line["inductance"][i, m] != 0:
                        coefficient = mutual[i, m] / math.sqrt(inductance[i, i] * following[m, m])
                        text.append(f"KL{index}_{i}_{m} L{index}_{i} L{index + 1}_{m} {number(coefficient)}")

    for boundary in range(boundaries):
        text.append(f"* shunt {boundary}")
        ground, coupling = elements(fixed[boundary])
        if np.any(ground <= 0) or any(value < 0 for _, _, value in coupling):
            raise ValueError(f"boundary {boundary}: negative capacitance after lumping")
        for i in range(6):
            text.append(f"C{boundary}_{i} {node(boundary, i)} 0 {number(ground[i])}")
        for i, m, value in coupling:
            text.append(f"C{boundary}_{i}_{m} {node(boundary, i)} {node(boundary, m)} {number(value)}")
        for k in range(len(DEBYE_CORNERS)):
            ground, coupling = elements(branches[boundary][k])
            for i in range(6):
                if ground[i] > 0:
                    inner = f"d{boundary}_{i}_{k}"
                    text.append(f"RD{boundary}_{i}_{k} {node(boundary, i)} {inner} {number(tau[k] / ground[i])}")
                    text.append(f"CD{boundary}_{i}_{k} {inner} 0 {number(ground[i])}")
            for i, m, value in coupling:
                if value > 0:
                    inner = f"d{boundary}_{i}_{m}_{k}"
                    text.append(f"RD{boundary}_{i}_{m}_{k} {node(boundary, i)} {inner} {number(tau[k] / value)}")
                    text.append(f"CD{boundary}_{i}_{m}_{k} {inner} {node(boundary, m)} {number(value)}")
    text.append(".ends channel")
    return "\n".join(text) + "\n"


SOURCE_RESISTANCE = 50.0
PAD_CAPACITANCE = 150e-15
CENTRE_TAP_CAPACITANCE = 20e-12
# driven and terminated ports of each pair
DRIVES = {"victim": ((0, 1), (2, 3)), "next": ((6, 7), (4, 5)), "fext": ((8, 9), (10, 11))}


def terminated_transfer(lines, frequency, drive):
    """Differential voltage at rxp rxn per volt of differential open-circuit source, with the bench's 50 ohm
    sources, 150 fF pads and centre-tapped 50 ohm terminations on every pair."""
    frequency = np.asarray(frequency, dtype=float)
    omega = 2 * math.pi * frequency
    size = 15
    matrix = np.zeros((frequency.size, size, size), dtype=complex)
    matrix[:, :12, :12] = admittance_parameters(lines, frequency)
    pad = 1j * omega * PAD_CAPACITANCE
    for port in range(12):
        matrix[:, port, port] += pad
    for sources, _ in DRIVES.values():
        for port in sources:
            matrix[:, port, port] += 1 / SOURCE_RESISTANCE
    for tap, (_, (positive, negative)) in zip(range(12, 15), DRIVES.values()):
        for port in (positive, negative):
            matrix[:, port, port] += 1 / SOURCE_RESISTANCE
            matrix[:, tap, tap] += 1 / SOURCE_RESISTANCE
            matrix[:, port, tap] -= 1 / SOURCE_RESISTANCE
            matrix[:, tap, port] -= 1 / SOURCE_RESISTANCE
        matrix[:, tap, tap] += 1j * omega * CENTRE_TAP_CAPACITANCE + (frequency == 0) * 1e-12
    current = np.zeros((frequency.size, size), dtype=complex)
    positive, negative = DRIVES[drive][0]
    current[:, positive] = 0.5 / SOURCE_RESISTANCE
    current[:, negative] = -0.5 / SOURCE_RESISTANCE
    voltage = np.linalg.solve(matrix, current[..., None])[..., 0]
    return voltage[:, 2] - voltage[:, 3]


def response(lines, drive="victim", ui=125e-12, edge=25e-12, start=200e-12, swing=0.9, window=20.48e-9,
             step=1e-12, bandwidth=50e9):
    """Differential response at rxp rxn to one bit of the drive's open-circuit swing, by FFT of the terminated
    transfer. Edges are 0-100% and centred on the bit boundaries. A bit as long as half the window gives the step."""
    count = int(round(window / step))
    frequency = np.fft.rfftfreq(count, step)
    inside = frequency <= bandwidth
    transfer = np.zeros(frequency.size, dtype=complex)
    transfer[inside] = terminated_transfer(lines, frequency[inside], drive)
    spectrum = swing * ui * np.sinc(frequency * ui) * np.sinc(frequency * edge) * np.exp(-2j * math.pi * frequency * (start + ui / 2))
    return np.arange(count) * step, np.fft.irfft(transfer * spectrum / step, count)


def differential_impedance(line):
    inductance, capacitance = line["inductance"], line["capacitance"]
    odd = (inductance[2, 2] - inductance[2, 3]) / (capacitance[2, 2] - capacitance[2, 3])
    return 2 * math.sqrt(odd)


def odd_mode_rlgc(line, frequency=REFERENCE_FREQUENCY):
    """Per-metre R, L, G, C of one conductor of the victim pair in the odd mode, at one frequency."""
    impedance = series_impedance(line, [frequency])[0]
    admittance = shunt_admittance(line, [frequency])[0]
    odd = np.array([0, 0, 1, -1, 0, 0]) / math.sqrt(2)
    z, y = odd @ impedance @ odd, odd @ admittance @ odd
    omega = 2 * math.pi * frequency
    return {"r": z.real, "l": z.imag / omega, "g": y.real, "c": y.imag / omega}


def summary(lines):
    """The figures the documentation quotes."""
    frequency = np.array([REFERENCE_FREQUENCY, 2 * REFERENCE_FREQUENCY])
    scattering = network(lines, frequency).s
    figures = {
        "loss_4ghz_db": -20 * math.log10(abs(differential(scattering, VICTIM_RX, VICTIM_TX)[0])),
        "loss_8ghz_db": -20 * math.log10(abs(differential(scattering, VICTIM_RX, VICTIM_TX)[1])),
        "next_4ghz_db": 20 * math.log10(abs(differential(scattering, VICTIM_RX, NEXT_RX)[0])),
        "fext_4ghz_db": 20 * math.log10(abs(differential(scattering, VICTIM_RX, FEXT_TX)[0])),
    }
    for line in lines:
        figures[f"{line['name']}_zdiff_ohm"] = differential_impedance(line)
        figures[f"{line['name']}_sections"] = int(line["sections"])
    _, victim = response(lines, "victim")
    figures["pulse_peak_v"] = victim.max()
    for drive in ("next", "fext"):
        _, pulse = response(lines, drive)
        _, step = response(lines, drive, ui=10e-9)
        figures[f"{drive}_pulse_peak_v"] = np.abs(pulse).max()
        figures[f"{drive}_step_fraction"] = np.abs(step).max() / 0.45
    return figures


def spice_sdd(lines_text_path, folder, frequency):
    """Sdd21, NEXT and FEXT of the ladder from ngspice ac analyses, 50 ohm ports, no pads."""
    import sys
    sys.path.insert(0, str(ROOT))
    from sim import spice
    found = {}
    for name, (driven, received) in {"loss": ((0, 1), VICTIM_RX), "next": (NEXT_RX, VICTIM_RX),
                                     "fext": (FEXT_TX, VICTIM_RX)}.items():
        nodes = [f"p{port}" for port in range(12)]
        deck = [f'.include "{lines_text_path}"', f"Xchannel {' '.join(nodes)} channel"]
        for port in range(12):
            if port in driven:
                phase = "0" if port == driven[0] else "180"
                deck += [f"Vs{port} s{port} 0 dc 0 ac 0.5 {phase}", f"Rs{port} s{port} p{port} 50"]
            else:
                deck.append(f"Rt{port} p{port} 0 50")
        deck += [".control", f"ac lin {len(frequency) - 1} {frequency[0]:g} {frequency[-1]:g}",
                 f"let sdd = 2 * (v(p{received[0]}) - v(p{received[1]}))",
                 f"wrdata sdd_{name}.txt real(sdd) imag(sdd)", "echo bench_run_complete", ".endc"]
        spice.run("\n".join(deck), folder, f"sdd_{name}")
        data = np.loadtxt(Path(folder) / f"sdd_{name}.txt")
        found[name] = (data[:, 0], data[:, 1] + 1j * data[:, 3])
    return found


def plot(lines, path=PLOT, folder=ROOT / "build" / "channel", netlist=NETLIST):
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    frequency = np.linspace(1e7, 1e10, 400)
    scattering = network(lines, frequency).s
    model = {"loss": differential(scattering, VICTIM_RX, VICTIM_TX), "next": differential(scattering, VICTIM_RX, NEXT_RX),
             "fext": differential(scattering, VICTIM_RX, FEXT_TX)}
    checked = spice_sdd(netlist, folder, np.linspace(1e8, 1e10, 34))
    labels = {"loss": "Sdd21 victim", "next": "NEXT (victim rx from aggressor rx)", "fext": "FEXT (victim rx from aggressor tx)"}
    figure, axis = plt.subplots(figsize=(6.4, 4.0))
    for name, colour in zip(model, ("C0", "C1", "C2")):
        axis.plot(frequency / 1e9, 20 * np.log10(np.abs(model[name])), colour, label=f"{labels[name]}, RLGC model")
        spice_frequency, spice_value = checked[name]
        axis.plot(spice_frequency / 1e9, 20 * np.log10(np.abs(spice_value)), colour + "o", markersize=3,
                  label="ngspice ladder" if name == "loss" else None)
    axis.axvline(REFERENCE_FREQUENCY / 1e9, color="grey", linewidth=0.5)
    axis.set_xlabel("frequency (GHz)")
    axis.set_ylabel("|S| (dB), 50 ohm ports, pads excluded")
    axis.set_xlim(0, 10)
    axis.set_ylim(-80, 0)
    axis.grid(True, linewidth=0.3)
    axis.legend(fontsize=7, loc="lower left")
    figure.tight_layout()
    Path(path).parent.mkdir(parents=True, exist_ok=True)
    figure.savefig(path, dpi=110)
    return checked


def board_length(target, tries=8):
    """Board length whose channel loses target dB at the reference frequency, by the secant rule from the board
    of the 6 dB channel. The loss is nearly linear in the length, so two or three steps reach 0.01 dB."""
    lengths = [BOARD_LENGTH, BOARD_LENGTH * target / LOSS_TARGET]
    errors = [loss_db(description(length))[0] - target for length in lengths]
    for _ in range(tries):
        if abs(errors[-1]) < 0.01:
            return lengths[-1]
        slope = (errors[-1] - errors[-2]) / (lengths[-1] - lengths[-2])
        lengths.append(lengths[-1] - errors[-1] / slope)
        if not lengths[-1] > 0:
            raise ValueError(f"no board length gives {target} dB")
        errors.append(loss_db(description(lengths[-1]))[0] - target)
    raise ValueError(f"the board length did not settle on {target} dB in {tries} steps (last {errors[-1]:+.3f} dB)")


def main():
    parser = argparse.ArgumentParser(description="write channel/channel.sp from the coupled line description")
    parser.add_argument("--plot", action="store_true", help="also write doc/channel_loss.png with an ngspice check")
    parser.add_argument("--output", default=str(NETLIST))
    parser.add_argument("--loss-db", type=float, default=LOSS_TARGET,
                        help="loss at 4 GHz, to which the board's length is trimmed; channel/channel.sp holds 6 dB only")
    arguments = parser.parse_args()

    target = arguments.loss_db
    if target != LOSS_TARGET and (Path(arguments.output).resolve() == NETLIST or arguments.plot):
        raise SystemExit(f"channel/channel.sp and doc/channel_loss.png are the {LOSS_TARGET} dB channel's; a channel "
                         f"of {target} dB is written elsewhere with --output, and without --plot")
    lines = description() if target == LOSS_TARGET else description(board_length(target))
    loss = loss_db(lines)[0]
    if abs(loss - target) > 0.3:
        raise SystemExit(f"differential loss {loss:.2f} dB at 4 GHz is off the {target} dB target")
    Path(arguments.output).parent.mkdir(parents=True, exist_ok=True)
    Path(arguments.output).write_text(ladder(lines))
    print(f"board_length_mm = {lines[0]['length'] * 1e3:.6g}")
    for name, value in summary(lines).items():
        print(f"{name} = {value:.6g}")
    if arguments.plot:
        plot(lines, netlist=Path(arguments.output))


if __name__ == "__main__":
    main()
