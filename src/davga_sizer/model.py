"""Small-signal model of the VGA"""

from __future__ import annotations

import cmath
import math
from dataclasses import dataclass
from typing import Callable, Sequence

import numpy
from scipy import linalg, optimize

BOLTZMANN = 1.380649e-23
NOISE_HZ = 100e3
GAIN_HZ = 100e3

# Sweep from 10 kHz to 10 GHz, 24 points a decade
SWEEP_HZ = tuple(10 ** (4 + index / 24) for index in range(6 * 24 + 1))

# Loop sweep from 1 kHz, whose points from 10 kHz on are exactly those of SWEEP_HZ
LOOP_START_POINTS = 24
LOOP_SWEEP_HZ = tuple(10 ** (3 + index / 24) for index in range(LOOP_START_POINTS)) + SWEEP_HZ
CM_GAIN_HZ = 1e3


class ModelError(ValueError):
    """The model cannot give a figure, for example a loop with no unity crossing."""


@dataclass(frozen=True)
class Half:
    """Element values of one half at one operating point, in S, F, ohm and A^2/Hz."""

    gm_in: float
    gmb_in: float
    gds_in: float
    gds_ld: float
    gm_boost: float
    gds_boost: float
    gm_out: float
    gds_out: float
    gds_sink: float
    gm_sink: float
    r1h: float
    r2: float
    r_sense: float
    c_s: float
    c_d: float
    c_out: float
    c_load: float
    c_sense: float
    temp_c: float

    # Capacitances that couple two nodes: MBST's Cgd (d to s), MOUT's Cgd (d to out), and MIN's gate
    # capacitances, which load s and d in a loop and carry the input forward in the closed loop
    c_d_s: float = 0.0
    c_d_out: float = 0.0
    c_in_s: float = 0.0
    c_in_d: float = 0.0
    c_s_min: float = 0.0

    # R2 as a ladder from out to s: (series ohm, shunt farad after it) pieces, and the spur of unused ladder
    # with its switches that hangs on the selected tap; empty for a plain R2
    ladder: tuple[tuple[float, float], ...] = ()
    spur: tuple[tuple[float, float], ...] = ()

    # Transcapacitances, by which each drain current lags the voltage that controls it: MIN's from its
    # gate and from its source, MBST's and MOUT's from d
    c_m_in_g: float = 0.0
    c_m_in_s: float = 0.0
    c_m_boost: float = 0.0
    c_m_out: float = 0.0

    # Switched compensation at d: units on through their switches, and units off in series with the switch
    c_unit: float = 0.0
    units_on: int = 0
    r_unit_switch: float = 0.0
    c_off: float = 0.0

    # Common-mode loop: the CMFB pair's gm, the MSNK gate net and the mirror's diode net xo (totals over the
    # block, since both halves share them), the capacitance at each sense midpoint, and the bank at the gates
    gm_cm: float = 0.0
    g_cm_gate: float = 1.0
    c_cm_gate: float = 0.0
    c_cm_input: float = 0.0
    gm_cm_load: float = 0.0
    g_cm_xo: float = 1.0
    c_cm_xo: float = 0.0
    c_cm_unit: float = 0.0
    cm_units_on: int = 0
    r_cm_switch: float = 0.0
    c_cm_off: float = 0.0

    # MSNK's gate-to-drain capacitance and its transcapacitance, one half's device between out and the gates
    c_sink_gd: float = 0.0
    c_m_sink: float = 0.0
    gds_tail: float = 0.0
    c_tail: float = 0.0

    # Drain-current noise densities
    s_in: float = 0.0
    s_ld: float = 0.0
    s_boost: float = 0.0
    s_out: float = 0.0
    s_sink: float = 0.0

    @property
    def k(self) -> float:
        return self.gm_out / self.gm_boost

    @property
    def g_l(self) -> float:
        return self.gds_out + self.gds_sink + 1 / self.r_sense


# Expression

def boost_gain(half: Half) -> float:
    """A, the current gain from MIN's drain current to MBST's, gm(MBST) over the conductance at d."""
    return half.gm_boost / (half.gds_ld + half.gds_in)


def kappa(half: Half) -> float:
    gain = boost_gain(half)
    return half.k * gain / (1 + gain * (1 + half.k))


def source_resistance(half: Half) -> float:
    """R1h with MBST's output resistance and the source sense resistor, which load the same node."""
    return 1 / (1 / half.r1h + half.gds_boost + 1 / half.r_sense)


def beta(half: Half) -> float:
    big_g = half.gm_in * (1 + boost_gain(half) * (1 + half.k))
    return 1 / (1 + (half.gmb_in + half.gds_in) / half.gm_in + 1 / (big_g * source_resistance(half)))


def gain_expression(half: Half) -> float:
    """Av = beta (1 + kappa R2/R1h) / (1 + gL R2/(1 + k)), with R2 holding the switch."""
    r1h = source_resistance(half)
    return beta(half) * (1 + kappa(half) * half.r2 / r1h) / (1 + half.g_l * half.r2 / (1 + half.k))


# Nodal solution
#
# A frequency may be a number or an array. Every matrix then carries the frequency's shape in front of its
# two node axes, so that a whole sweep is solved in one call.

def solve(matrix, rhs) -> numpy.ndarray:
    """Node voltages of one system, or of a stack of systems, for one right-hand side each."""
    matrix = numpy.asarray(matrix, dtype=complex)
    rhs = numpy.broadcast_to(numpy.asarray(rhs, dtype=complex), matrix.shape[:-1])
    return _solve(matrix, rhs[..., None])[..., 0]


def _solve(matrix: numpy.ndarray, columns: numpy.ndarray) -> numpy.ndarray:
    try:
        return numpy.linalg.solve(matrix, columns)
    except numpy.linalg.LinAlgError:
        raise ModelError("the small-signal matrix is singular") from None


def _omega(frequency) -> numpy.ndarray:
    return 2j * math.pi * numpy.asarray(frequency, dtype=float)


def _empty(omega: numpy.ndarray, size: int) -> numpy.ndarray:
    return numpy.zeros(omega.shape + (size, size), dtype=complex)


def _rhs(omega: numpy.ndarray, size: int) -> numpy.ndarray:
    return numpy.zeros(omega.shape + (size,), dtype=complex)


def _value(found: numpy.ndarray):
    """A complex number for a single frequency, the array for a sweep."""
    return complex(found) if numpy.ndim(found) == 0 else found


S, D, OUT = 0, 1, 2


def bank_admittance(half: Half, omega):
    """The units switched on at d, each through its own switch's on-resistance, and the off units."""
    unit = omega * half.c_unit / (1 + omega * half.c_unit * half.r_unit_switch)
    return half.units_on * unit + omega * half.c_off


def ladder_admittance(half: Half, omega) -> tuple:
    """R2's admittance parameters y(out, out), y(out, s) = y(s, out) and y(s, s)."""
    if not half.ladder:
        g2 = 1 / half.r2
        return g2 + 0j, -g2 + 0j, g2 + 0j

    # Input admittance of the unused ladder, open at its far end
    spur = 0j
    for resistance, capacitance in reversed(half.spur):
        node = omega * capacitance + spur
        spur = node / (1 + resistance * node)

    # Chain parameters from out to s, the spur joined where the ladder's own pieces end
    a, b, c, d = 1 + 0j, 0j, 0j, 1 + 0j
    tap = half_tap_index(half)
    for index, (resistance, capacitance) in enumerate(half.ladder):
        a, b, c, d = a, a * resistance + b, c, c * resistance + d
        shunt = omega * capacitance + (spur if index == tap else 0)
        a, b, c, d = a + b * shunt, b, c + d * shunt, d
    return d / b, -1 / b, a / b


def half_tap_index(half: Half) -> int:
    """The ladder piece that ends on the selected tap: the last one before the switch."""
    return len(half.ladder) - 2


def boost_admittance(half: Half, omega):
    return half.gm_boost - omega * half.c_m_boost


def out_admittance(half: Half, omega):
    return half.gm_out - omega * half.c_m_out


def couple(matrix: numpy.ndarray, first: int, second: int, admittance) -> None:
    matrix[..., first, first] += admittance
    matrix[..., second, second] += admittance
    matrix[..., first, second] -= admittance
    matrix[..., second, first] -= admittance


def differential(half: Half, frequency, boost_test: bool = False, out_test: bool = False,
                 main_open: bool = False) -> numpy.ndarray:
    """Admittance matrix of the differential half circuit at nodes s, d and out.

    With boost_test or out_test the control of MBST or MOUT is taken out of the matrix, so that
    the caller can drive it with a test voltage. With main_open, R2 ends in AC ground instead of s.
    """
    omega = _omega(frequency)
    matrix = _empty(omega, 3)
    _half_rows(half, matrix, omega, boost_test, out_test, main_open, half.c_load)
    return matrix


def _half_rows(half: Half, matrix: numpy.ndarray, omega: numpy.ndarray, boost_test: bool, out_test: bool,
               main_open: bool, load: float) -> None:
    """Rows s, d and out, which the differential and the common-mode matrix share; the 2 pF load is
    differential only."""
    g_sense = 1 / half.r_sense + omega * half.c_sense
    y_oo, y_os, y_ss = ladder_admittance(half, omega)
    if main_open:
        y_os, y_ss = 0j, 0j
    matrix[..., S, S] = (1 / half.r1h + y_ss + omega * half.c_s + g_sense + half.gds_boost + half.gm_in
                         + half.gmb_in + half.gds_in)
    matrix[..., S, D] = (0.0 if boost_test else boost_admittance(half, omega)) - half.gds_in
    matrix[..., S, OUT] = y_os
    matrix[..., D, S] = -(half.gm_in + half.gmb_in + half.gds_in) + omega * half.c_m_in_s
    matrix[..., D, D] = half.gds_ld + half.gds_in + omega * half.c_d
    matrix[..., OUT, S] = y_os
    matrix[..., OUT, D] = 0.0 if out_test else out_admittance(half, omega)
    matrix[..., OUT, OUT] = y_oo + half.gds_out + half.gds_sink + g_sense + omega * (half.c_out + load)
    _gate_and_bank(half, matrix, omega)


def _gate_and_bank(half: Half, matrix: numpy.ndarray, omega: numpy.ndarray) -> None:
    """Coupling capacitances, MIN's gate capacitances to an AC-grounded gate, and the bank at d."""
    couple(matrix, D, S, omega * half.c_d_s)
    couple(matrix, D, OUT, omega * half.c_d_out)
    matrix[..., S, S] += omega * half.c_s_min
    matrix[..., D, D] += omega * half.c_in_d + bank_admittance(half, omega)


def closed_loop(half: Half, frequency):
    """vout/vin of one half, the differential gain, with MIN's gate capacitances carrying the input forward."""
    omega = _omega(frequency)
    rhs = _rhs(omega, 3)
    rhs[..., S] = half.gm_in + omega * half.c_in_s
    rhs[..., D] = -half.gm_in + omega * (half.c_in_d + half.c_m_in_g)
    return _value(solve(differential(half, frequency), rhs)[..., OUT])


def boost_return(half: Half, frequency):
    """Return ratio of MBST with the main loop opened at R2's end on s."""
    omega = _omega(frequency)
    rhs = _rhs(omega, 3)
    rhs[..., S] = -boost_admittance(half, omega)
    return _value(-solve(differential(half, frequency, boost_test=True, main_open=True), rhs)[..., D])


def whole_return(half: Half, frequency):
    """Return ratio at d, which breaks the boosting and the main loop at once."""
    omega = _omega(frequency)
    rhs = _rhs(omega, 3)
    rhs[..., S] = -boost_admittance(half, omega)
    rhs[..., OUT] = -out_admittance(half, omega)
    return _value(-solve(differential(half, frequency, boost_test=True, out_test=True), rhs)[..., D])


def main_return(half: Half, frequency):
    """Return ratio of MOUT, with the boosting loop closed."""
    omega = _omega(frequency)
    rhs = _rhs(omega, 3)
    rhs[..., OUT] = -out_admittance(half, omega)
    return _value(-solve(differential(half, frequency, out_test=True), rhs)[..., D])


# Common mode: nodes s, d, out, c, MSNK gates, output sense, source sense and the CMFB mirror's diode net
C_NODE, GATE, SENSE_OUT, SENSE_S, XO = 3, 4, 5, 6, 7
CM_NODES = 8


def cm_bank_admittance(half: Half, omega):
    """The units switched on at the MSNK gates through their switches, and the off units."""
    unit = omega * half.c_cm_unit / (1 + omega * half.c_cm_unit * half.r_cm_switch)
    return half.cm_units_on * unit + omega * half.c_cm_off


def common_mode(half: Half, frequency, sink_test: bool = False) -> numpy.ndarray:
    """Admittance matrix of one half in common mode, shared nodes split in two.

    The CMFB pair drives the gates from its second drain and through the mirror from its first, so that the
    gates take gm_cm times the difference of the two sense midpoints.
    """
    omega = _omega(frequency)
    g1 = 1 / half.r1h
    g_sense = 1 / half.r_sense + omega * half.c_sense
    matrix = _empty(omega, CM_NODES)
    _half_rows(half, matrix, omega, False, False, False, 0.0)
    matrix[..., S, C_NODE] = -g1
    matrix[..., S, SENSE_S] = -g_sense
    matrix[..., OUT, GATE] = 0.0 if sink_test else half.gm_sink - omega * half.c_m_sink
    couple(matrix, OUT, GATE, omega * half.c_sink_gd)
    matrix[..., OUT, SENSE_OUT] = -g_sense
    matrix[..., C_NODE, S] = -g1
    matrix[..., C_NODE, C_NODE] = g1 + half.gds_tail / 2 + omega * half.c_tail / 2
    matrix[..., GATE, GATE] = (half.g_cm_gate + omega * half.c_cm_gate + cm_bank_admittance(half, omega)) / 2
    matrix[..., GATE, SENSE_OUT] = -half.gm_cm / 4
    matrix[..., GATE, SENSE_S] = half.gm_cm / 4
    matrix[..., GATE, XO] = half.gm_cm_load / 2
    matrix[..., XO, XO] = (half.g_cm_xo + omega * half.c_cm_xo) / 2
    matrix[..., XO, SENSE_OUT] = half.gm_cm / 4
    matrix[..., XO, SENSE_S] = -half.gm_cm / 4
    matrix[..., SENSE_OUT, SENSE_OUT] = g_sense + omega * half.c_cm_input / 2
    matrix[..., SENSE_OUT, OUT] = -g_sense
    matrix[..., SENSE_S, SENSE_S] = g_sense + omega * half.c_cm_input / 2
    matrix[..., SENSE_S, S] = -g_sense
    return matrix


def cm_return(half: Half, frequency):
    """Return ratio of the MSNK gates, the break of the common-mode loop."""
    omega = _omega(frequency)
    rhs = _rhs(omega, CM_NODES)
    rhs[..., OUT] = -(half.gm_sink - omega * half.c_m_sink)
    return _value(-solve(common_mode(half, frequency, sink_test=True), rhs)[..., GATE])


def sense_pole_hz(half: Half) -> float:
    """Pole of the output sense resistors against the capacitance at their midpoint."""
    return 1 / (2 * math.pi * half.r_sense / 2 * (half.c_cm_input + 2 * half.c_sense))


# Common mode in time: the same half circuit with every node of the ladder and the banks drawn out

class Network:
    """Conductance and capacitance entries of a linear circuit, G v + C dv/dt = injected currents."""

    def __init__(self, names: Sequence[str]):
        self.names = list(names)
        self.entries: dict[str, dict[tuple[int, int], float]] = {"g": {}, "c": {}}

    def node(self, name: str) -> int:
        self.names.append(name)
        return len(self.names) - 1

    def add(self, matrix: str, row: int, column: int, value: float) -> None:
        found = self.entries[matrix]
        found[(row, column)] = found.get((row, column), 0.0) + value

    def branch(self, matrix: str, first: int, second: int | None, value: float) -> None:
        """A conductance or capacitance between two nodes, or to ground where the second is None."""
        self.add(matrix, first, first, value)
        if second is not None:
            self.add(matrix, second, second, value)
            self.add(matrix, first, second, -value)
            self.add(matrix, second, first, -value)

    def matrices(self) -> tuple[numpy.ndarray, numpy.ndarray]:
        size = len(self.names)
        built = []
        for matrix in ("g", "c"):
            found = numpy.zeros((size, size))
            for (row, column), value in self.entries[matrix].items():
                found[row, column] += value
            built.append(found)
        return built[0], built[1]

    def solve(self, frequency: float, rhs: numpy.ndarray) -> numpy.ndarray:
        conductance, capacitance = self.matrices()
        return numpy.linalg.solve(conductance + 2j * math.pi * frequency * capacitance, rhs)


def _series_bank(network: Network, node: int, units: int, unit_f: float, switch_ohm: float, off_f: float,
                 share: float, label: str) -> None:
    """Units on through their switches as one capacitor and one resistor, and the off units as a capacitor."""
    if units:
        if switch_ohm > 0:
            plate = network.node(label)
            network.branch("c", node, plate, share * units * unit_f)
            network.branch("g", plate, None, share * units / switch_ohm)
        else:
            network.branch("c", node, None, share * units * unit_f)
    network.branch("c", node, None, share * off_f)


def cm_network(half: Half) -> Network:
    """The common-mode half circuit of common_mode(), with R2's pieces, the unused ladder and the banks as nodes."""
    network = Network(["s", "d", "out", "c", "gate", "sense_out", "sense_s", "xo"])

    # Input device, MBST, MOUT and their capacitances
    network.add("g", S, S, half.gds_boost + half.gm_in + half.gmb_in + half.gds_in)
    network.add("c", S, S, half.c_s + half.c_s_min)
    network.add("g", S, D, half.gm_boost - half.gds_in)
    network.add("c", S, D, -(half.c_m_boost))
    network.add("g", D, S, -(half.gm_in + half.gmb_in + half.gds_in))
    network.add("c", D, S, half.c_m_in_s)
    network.add("g", D, D, half.gds_ld + half.gds_in)
    network.add("c", D, D, half.c_d + half.c_in_d)
    network.add("g", OUT, D, half.gm_out)
    network.add("c", OUT, D, -(half.c_m_out))
    network.add("g", OUT, OUT, half.gds_out + half.gds_sink)
    network.add("c", OUT, OUT, half.c_out)
    network.branch("c", D, S, half.c_d_s)
    network.branch("c", D, OUT, half.c_d_out)
    _series_bank(network, D, half.units_on, half.c_unit, half.r_unit_switch, half.c_off, 1.0, "d_bank")

    # R1 to the centre tap and the tail
    network.branch("g", S, C_NODE, 1 / half.r1h)
    network.branch("g", C_NODE, None, half.gds_tail / 2)
    network.branch("c", C_NODE, None, half.c_tail / 2)

    # R2 as its ladder, with the unused part hanging on the selected tap
    if not half.ladder:
        network.branch("g", OUT, S, 1 / half.r2)
    previous, tap = OUT, half_tap_index(half)
    for index, (resistance, capacitance) in enumerate(half.ladder):
        following = S if index == len(half.ladder) - 1 else network.node(f"ladder{index}")
        network.branch("g", previous, following, 1 / resistance)
        if following != S:
            network.branch("c", following, None, capacitance)
        if index == tap:
            spur = following
            for number, (spur_ohm, spur_f) in enumerate(half.spur):
                end = network.node(f"spur{number}")
                network.branch("g", spur, end, 1 / spur_ohm)
                network.branch("c", end, None, spur_f)
                spur = end
        previous = following

    # Sense resistors, and the capacitance at each midpoint
    for node, middle in ((OUT, SENSE_OUT), (S, SENSE_S)):
        network.branch("g", node, middle, 1 / half.r_sense)
        network.branch("c", node, middle, half.c_sense)
        network.branch("c", middle, None, half.c_cm_input / 2)

    # CMFB pair, mirror, gates and their bank, each shared net at half its value
    network.add("g", GATE, GATE, half.g_cm_gate / 2)
    network.add("c", GATE, GATE, half.c_cm_gate / 2)
    network.add("g", GATE, SENSE_OUT, -(half.gm_cm / 4))
    network.add("g", GATE, SENSE_S, half.gm_cm / 4)
    network.add("g", GATE, XO, half.gm_cm_load / 2)
    network.add("g", XO, XO, half.g_cm_xo / 2)
    network.add("c", XO, XO, half.c_cm_xo / 2)
    network.add("g", XO, SENSE_OUT, half.gm_cm / 4)
    network.add("g", XO, SENSE_S, -(half.gm_cm / 4))
    network.add("g", OUT, GATE, half.gm_sink)
    network.add("c", OUT, GATE, -half.c_m_sink)
    network.branch("c", OUT, GATE, half.c_sink_gd)
    _series_bank(network, GATE, half.cm_units_on, half.c_cm_unit, half.r_cm_switch, half.c_cm_off, 0.5, "cm_bank")
    return network


@dataclass(frozen=True)
class StepResponse:
    """The output common mode after a current step into each output, as a deviation from the operating point."""

    time: numpy.ndarray
    out: numpy.ndarray
    final: float
    slowest_s: float


STEP_A = 10e-6
STEP_POINTS = 1500
STEP_SPAN = 12.0
STEP_LEAST_S = 1e-6


def cm_step(half: Half, current: float = STEP_A, points: int = STEP_POINTS) -> StepResponse:
    """Response of the output common mode to a current step into each output, on a uniform grid over STEP_SPAN
    times the slowest time constant of the loop (at least STEP_LEAST_S); the final value from the DC solution."""
    return network_step(cm_network(half), OUT, current, points)


def network_step(network: Network, node: int, current: float, points: int = STEP_POINTS) -> StepResponse:
    """Voltage at a node after a current step into it, from the network in state-space form.

    Every node must hold some capacitance, so a node without one is refused.
    """
    conductance, capacitance = network.matrices()
    size = len(network.names)
    held = [index for index in range(size) if not capacitance[index].any()]
    if held:
        raise ModelError(f"node {network.names[held[0]]} of the common-mode circuit has no capacitance")
    drive = numpy.zeros(size)
    drive[node] = current
    state = -linalg.solve(capacitance, conductance)
    entry = linalg.solve(capacitance, drive)
    rates = linalg.eigvals(state)
    if numpy.any(rates.real >= 0):
        raise ModelError("the common-mode loop has a pole in the right half plane")
    slowest = 1 / float(numpy.min(-rates.real))
    final = float(linalg.solve(conductance, drive)[node])
    span = max(STEP_SPAN * slowest, STEP_LEAST_S)
    time = numpy.linspace(0.0, span, points + 1)
    step = time[1] - time[0]

    # One interval of the held step, exp([[A, B], [0, 0]] dt), gives exp(A dt) and the state after it
    interval = numpy.zeros((size + 1, size + 1))
    interval[:size, :size] = state * step
    interval[:size, size] = entry * step
    held = linalg.expm(interval)
    power, first = held[:size, :size], held[:size, size]

    # Sum x(k dt) = sum over j < k of exp(A dt)^j x(dt), the powers' rows at the node taken by doubling
    rows = numpy.zeros((1, size))
    rows[0, node] = 1.0
    while len(rows) < points:
        rows = numpy.vstack([rows, rows @ power])
        power = power @ power
    out = numpy.concatenate(([0.0], numpy.cumsum(rows[:points] @ first)))
    return StepResponse(time, out, final, slowest)


# Figures from a response

def response(function: Callable, half: Half, frequencies: Sequence[float] = SWEEP_HZ) -> list[complex]:
    """A function of frequency over a sweep, evaluated in one call on the array of frequencies."""
    points = numpy.asarray(frequencies, dtype=float)
    found = numpy.asarray(function(half, points), dtype=complex)
    return numpy.broadcast_to(found, points.shape).tolist()


def unwrap(values: Sequence[complex]) -> list[float]:
    """Phases in degrees, continuous from the first point."""
    phases: list[float] = []
    for value in values:
        phase = math.degrees(cmath.phase(value))
        if phases:
            while phase - phases[-1] > 180:
                phase -= 360
            while phase - phases[-1] < -180:
                phase += 360
        phases.append(phase)
    return phases


@dataclass(frozen=True)
class Margin:
    degrees: float
    crossing_hz: float
    crossings: int


def phase_margin(values: Sequence[complex], frequencies: Sequence[float] = SWEEP_HZ) -> Margin:
    """Least margin over every unity crossing of a return ratio; no crossing is an error."""
    if len(values) != len(frequencies) or len(values) < 2:
        raise ModelError("a return ratio needs one value for each of at least two frequencies")
    phases = unwrap(values)
    magnitudes = [abs(value) for value in values]
    found: list[tuple[float, float]] = []
    for index in range(1, len(values)):
        low, high = magnitudes[index - 1], magnitudes[index]
        if (low - 1) * (high - 1) > 0 or low == high:
            continue
        weight = math.log(low) / (math.log(low) - math.log(high)) if low > 0 and high > 0 else 0.5
        frequency = math.exp(math.log(frequencies[index - 1]) * (1 - weight) + math.log(frequencies[index]) * weight)
        phase = phases[index - 1] * (1 - weight) + phases[index] * weight
        found.append((180 + phase, frequency))
    if not found:
        raise ModelError(f"the return ratio never crosses unity (|T| from {min(magnitudes):.3g} "
                         f"to {max(magnitudes):.3g})")
    degrees, frequency = min(found)
    return Margin(degrees, frequency, len(found))


@dataclass(frozen=True)
class GainMargin:
    decibels: float
    crossing_hz: float
    crossings: int


def gain_margin(values: Sequence[complex], frequencies: Sequence[float] = LOOP_SWEEP_HZ) -> GainMargin | None:
    """Least of -20 log10 |T| over every crossing of -180, -540, ... degrees; None when the phase never gets there.

    The phase is unwrapped from the first point, which must lie within 90 degrees of 0, so that a sweep
    started above the loop's low poles is refused rather than read a turn off.
    """
    if len(values) != len(frequencies) or len(values) < 2:
        raise ModelError("a return ratio needs one value for each of at least two frequencies")
    for value, frequency in zip(values, frequencies):
        if not (math.isfinite(frequency) and frequency > 0):
            raise ModelError(f"the frequency {frequency!r} is not a finite positive number")
        if not (cmath.isfinite(value) and abs(value) > 0):
            raise ModelError(f"the return ratio at {frequency:.4g} Hz is {value!r}, not a finite nonzero number")
    phases = unwrap(values)
    if abs(phases[0]) > 90:
        raise ModelError(f"the phase at {frequencies[0]:.4g} Hz is {phases[0]:.1f} deg; a gain margin needs a "
                         "sweep that starts where the loop's phase is near 0 deg")
    found: list[tuple[float, float]] = []
    for index in range(1, len(values)):
        earlier, later = phases[index - 1], phases[index]
        if earlier == later:
            continue

        # Count a phase that lands on a level once, at the interval that ends there
        turns = range(math.floor((min(earlier, later) + 180) / 360), math.floor((max(earlier, later) + 180) / 360) + 1)
        for turn in turns:
            level = -180 + 360 * turn
            if level > -180 or not (earlier > level >= later or earlier < level <= later):
                continue
            weight = (level - earlier) / (later - earlier)
            before, after = abs(values[index - 1]), abs(values[index])
            magnitude = math.exp(math.log(before) * (1 - weight) + math.log(after) * weight)
            start, stop = frequencies[index - 1], frequencies[index]
            frequency = math.exp(math.log(start) * (1 - weight) + math.log(stop) * weight)
            found.append((-20 * math.log10(magnitude), frequency))
    if not found:
        return None
    decibels, frequency = min(found)
    return GainMargin(decibels, frequency, len(found))


def peaking(function: Callable[[Half, float], complex], half: Half, reference_hz: float = GAIN_HZ,
            frequencies: Sequence[float] = SWEEP_HZ) -> float:
    """Largest gain above the gain at the reference frequency, in dB; 0 for a response that only falls.

    The sweep's largest point is refined between its neighbours, because a broad peak can sit between
    two points of a 24-a-decade sweep.
    """
    reference = abs(function(half, reference_hz))
    if not (math.isfinite(reference) and reference > 0):
        raise ModelError(f"the gain at {reference_hz:g} Hz is {reference!r}")
    above = [frequency for frequency in frequencies if frequency >= reference_hz]
    values = [abs(value) for value in response(function, half, above)]
    index = max(range(len(values)), key=values.__getitem__)
    best = values[index]
    if 0 < index < len(values) - 1:
        found = optimize.minimize_scalar(lambda exponent: -abs(function(half, 10 ** exponent)),
                                         bounds=(math.log10(above[index - 1]), math.log10(above[index + 1])),
                                         method="bounded", options={"xatol": 1e-4})
        best = max(best, -found.fun)
    return max(0.0, 20 * math.log10(best / reference))


def bandwidth(values: Sequence[complex], frequencies: Sequence[float] = SWEEP_HZ,
              reference_hz: float = GAIN_HZ) -> float:
    """The first frequency above the reference where the gain is 3 dB under its value there."""
    start = min(range(len(frequencies)), key=lambda index: abs(math.log(frequencies[index] / reference_hz)))
    limit = abs(values[start]) / math.sqrt(2)
    for index in range(start + 1, len(values)):
        if abs(values[index]) < limit:
            low, high = abs(values[index - 1]), abs(values[index])
            weight = (math.log(low) - math.log(limit)) / (math.log(low) - math.log(high))
            return math.exp(math.log(frequencies[index - 1]) * (1 - weight) + math.log(frequencies[index]) * weight)
    raise ModelError(f"the gain stays within 3 dB up to {frequencies[-1]:.3g} Hz")


# Noise

def noise_sources(half: Half) -> dict[str, tuple[float, tuple[int, int | None]]]:
    """Current noise densities (A^2/Hz) and the nodes they flow between, None for AC ground."""
    four_kt = 4 * BOLTZMANN * (half.temp_c + 273.15)
    return {
        "MIN": (half.s_in, (D, S)),
        "MLD": (half.s_ld, (D, None)),
        "MBST": (half.s_boost, (S, None)),
        "MOUT": (half.s_out, (OUT, None)),
        "MSNK": (half.s_sink, (OUT, None)),
        "R1": (four_kt / half.r1h, (S, None)),
        "R2": (four_kt / half.r2, (OUT, S)),
        "sense": (four_kt / half.r_sense, (OUT, None)),
        "sense_s": (four_kt / half.r_sense, (S, None)),
    }


def input_noise(half: Half, frequency=NOISE_HZ) -> dict:
    """Differential input-referred noise density of each source in V^2/Hz, both halves together."""
    matrix = differential(half, frequency)
    gain = numpy.abs(closed_loop(half, frequency))
    sources = noise_sources(half)

    # Solve for every source at once, one column each
    columns = numpy.zeros(matrix.shape[:-1] + (len(sources),), dtype=complex)
    for column, (_, (into, back)) in enumerate(sources.values()):
        columns[..., into, column] += 1
        if back is not None:
            columns[..., back, column] -= 1
    transfer = numpy.abs(_solve(matrix, columns)[..., OUT, :])

    found = {}
    for column, (name, (density, _)) in enumerate(sources.items()):
        density_v2 = 2 * density * (transfer[..., column] / gain) ** 2
        found[name] = float(density_v2) if numpy.ndim(density_v2) == 0 else density_v2
    return found
