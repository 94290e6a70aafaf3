"""Chain matrices, loaded lines and the nodal solution of the tuned ring."""

import numpy as np

Z0 = 50.0


# TWO-PORT BUILDING BLOCKS

def series(impedance):
    impedance = np.asarray(impedance, dtype=complex)
    one, zero = np.ones_like(impedance), np.zeros_like(impedance)
    return np.stack([np.stack([one, impedance], -1), np.stack([zero, one], -1)], -2)


def shunt(admittance):
    admittance = np.asarray(admittance, dtype=complex)
    one, zero = np.ones_like(admittance), np.zeros_like(admittance)
    return np.stack([np.stack([one, zero], -1), np.stack([admittance, one], -1)], -2)


def line(frequency, impedance, theta_deg, reference):
    """Lossless TEM line of theta_deg degrees at the reference frequency."""
    theta = np.radians(theta_deg) * np.asarray(frequency, dtype=float) / reference
    cos, sin = np.cos(theta) + 0j, np.sin(theta) + 0j
    return np.stack([np.stack([cos, 1j * impedance * sin], -1),
                     np.stack([1j * sin / impedance, cos], -1)], -2)


def cascade(*matrices):
    result = matrices[0]
    for matrix in matrices[1:]:
        result = result @ matrix
    return result


# LUMPED LOSSY LINE

def section_count(theta_deg, max_section_deg):
    return max(1, int(np.ceil(theta_deg / max_section_deg - 1e-9)))


def section_values(impedance, theta_deg, reference, quality, quality_frequency, max_section_deg):
    """Sections (count, L, R, C) of a line: series L and R, shunt C split over both ends."""
    count = section_count(theta_deg, max_section_deg)
    theta = np.radians(theta_deg) / count
    omega = 2 * np.pi * reference
    inductance = impedance * theta / omega
    capacitance = theta / (omega * impedance)
    resistance = 2 * np.pi * quality_frequency * inductance / quality
    return count, inductance, resistance, capacitance


def line_subcircuit(name, impedance, theta_deg, reference, quality, quality_frequency, max_section_deg):
    """SPICE lines of a line as a .subckt NAME a b vss of tline_section instances, under a comment of its
    degrees and impedance."""
    count, inductance, resistance, capacitance = section_values(
        impedance, theta_deg, reference, quality, quality_frequency, max_section_deg)
    lines = [f"* {theta_deg:.3f} degrees at {reference / 1e9:g} GHz, {impedance:.2f} ohm", f".subckt {name} a b vss"]
    nodes = ["a"] + [f"n{index}" for index in range(1, count)] + ["b"]
    for index in range(count):
        lines.append(f"xs{index + 1} {nodes[index]} {nodes[index + 1]} vss tline_section "
                     f"l={inductance:.5e} r={resistance:.5e} c={capacitance:.5e}")
    lines.append(f".ends {name}")
    return lines


def lumped_line(frequency, impedance, theta_deg, reference, quality, quality_frequency=150e9,
                max_section_deg=5.0):
    if theta_deg <= 0:
        raise ValueError(f"a line of {theta_deg:.3g} degrees has no sections")
    count, inductance, resistance, capacitance = section_values(
        impedance, theta_deg, reference, quality, quality_frequency, max_section_deg)
    omega = 2 * np.pi * np.asarray(frequency, dtype=float)
    half = shunt(0.5j * omega * capacitance)
    one = cascade(half, series(resistance + 1j * omega * inductance), half)
    return np.linalg.matrix_power(one, count)


# LINE LOADED BY TWO DISPLACED CAPACITORS

def loaded_line(frequency, impedance, theta_high_deg, f_high, position, capacitance):
    """Line of theta_high at f_high with a shunt C at P * theta_high / 2 each side of its centre."""
    inner = position * theta_high_deg / 2
    outer = (1 - position) * theta_high_deg / 2
    load = shunt(2j * np.pi * np.asarray(frequency, dtype=float) * capacitance)
    return cascade(line(frequency, impedance, outer, f_high), load,
                   line(frequency, impedance, 2 * inner, f_high), load,
                   line(frequency, impedance, outer, f_high))


def equivalent_impedance(matrix):
    """sqrt(B/C) of a chain matrix, the image impedance of a symmetric two-port."""
    return np.sqrt(matrix[..., 0, 1] / matrix[..., 1, 0])


def normalized_capacitance_closed_form(theta_h, position):
    """Equation (4) of the reference: C_N = 2 pi f_low Zc C, theta_h in radians at f_low.

    It is 0/0 at P = 0 and P = 1, so it only serves as a check between the ends."""
    p = position * theta_h
    root = np.sqrt(2 * np.sin(p) ** 2 + np.tan(theta_h) ** 2 - np.sin(2 * p) * np.tan(theta_h))
    numerator = np.sin(theta_h) - np.cos(theta_h) * root
    denominator = np.sin(theta_h) * np.sin(p) * np.cos(p) - np.cos(theta_h) * np.sin(p) ** 2
    return numerator / denominator


def equivalent_impedance_closed_form(impedance, theta_h, position, cn):
    """Equation (5) with the factor 2 on both C_N squared terms that its transcription drops."""
    p = position * theta_h
    upper = (2 * np.sin(theta_h) + 2 * cn * (np.cos(theta_h) - np.cos(p))
             + 2 * cn ** 2 * np.sin(p) * np.sin((1 - position) * theta_h / 2) ** 2)
    lower = (2 * np.sin(theta_h) + 2 * cn * (np.cos(theta_h) + np.cos(p))
             - 2 * cn ** 2 * np.sin(p) * np.cos((1 - position) * theta_h / 2) ** 2)
    return impedance * np.sqrt(upper / lower)


def tuning_capacitance(impedance, f_low, f_high, position, theta_high_deg=90.0, steps=40):
    """C that makes the loaded line a quarter wave at f_low (A = 0 of its chain matrix).

    The root is followed from f_low = f_high, where C is zero, down to f_low, so that
    the physical branch is kept and never the far root of the quadratic."""
    capacitance = 0.0
    for frequency in np.linspace(f_high, f_low, steps + 1)[1:]:
        def a_term(value):
            return loaded_line(frequency, impedance, theta_high_deg, f_high, position, value)[0, 0].real
        scale = 1 / (2 * np.pi * frequency * impedance)
        if abs(a_term(capacitance)) < 1e-12:
            continue
        low, high = capacitance, capacitance + 0.05 * scale
        while a_term(low) * a_term(high) > 0:
            high += 0.05 * scale
            if high > 10 * scale:
                raise ValueError(f"no quarter-wave root at {frequency / 1e9:.2f} GHz for P = {position}")
        for _ in range(80):
            middle = 0.5 * (low + high)
            if a_term(low) * a_term(middle) <= 0:
                high = middle
            else:
                low = middle
        capacitance = 0.5 * (low + high)
    return capacitance


def compensation_capacitance(f_high, f_zero, f_low, reference_impedance=Z0):
    """Equation (6): C_comp from the normalised form 1/3 (f_h - f_z)/f_h (f_h - f_l)/f_h."""
    normalized = (f_high - f_zero) / f_high * (f_high - f_low) / f_high / 3
    return normalized / (2 * np.pi * f_high * reference_impedance)


# RING BY NODAL ANALYSIS

def two_port_admittance(matrix):
    a, b, c, d = matrix[..., 0, 0], matrix[..., 0, 1], matrix[..., 1, 0], matrix[..., 1, 1]
    determinant = a * d - b * c
    return np.stack([np.stack([d / b, -determinant / b], -1), np.stack([-1 / b, a / b], -1)], -2)


class Nodal:
    """Admittance matrix over a frequency grid, reduced to two ports at the end."""

    def __init__(self, frequency, count):
        self.frequency = np.asarray(frequency, dtype=float)
        self.matrix = np.zeros((len(self.frequency), count, count), dtype=complex)

    def two_port(self, first, second, admittance):
        for row, node_row in enumerate((first, second)):
            for column, node_column in enumerate((first, second)):
                self.matrix[:, node_row, node_column] += admittance[:, row, column]

    def shunt(self, node, admittance):
        self.matrix[:, node, node] += admittance

    def s_parameters(self, ports=(0, 1), reference=Z0):
        ports = list(ports)
        inner = [node for node in range(self.matrix.shape[1]) if node not in ports]
        y = self.matrix
        ypp = y[:, ports][:, :, ports]
        if inner:
            ypi = y[:, ports][:, :, inner]
            yip = y[:, inner][:, :, ports]
            yii = y[:, inner][:, :, inner]
            ypp = ypp - ypi @ np.linalg.solve(yii, yip)
        identity = np.eye(len(ports))
        normalized = ypp * reference
        return (identity - normalized) @ np.linalg.inv(identity + normalized)
