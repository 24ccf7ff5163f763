# Small-signal model tests

import cmath
import math

import numpy
import pytest

from davga_sizer import model

ROUND = dict(
    gm_in=1e-3, gmb_in=0.2e-3, gds_in=0.0, gds_ld=1e-5, gm_boost=1e-3, gds_boost=0.0, gm_out=4e-3,
    gds_out=1e-5, gds_sink=1e-5, gm_sink=1e-3, r1h=500.0, r2=2000.0, r_sense=1e15,
    c_s=0.1e-12, c_d=1e-12, c_out=0.1e-12, c_load=2e-12, c_sense=0.0, temp_c=27.0,
)


def say(message: str) -> None:
    print(f"model: {message}", flush=True)


def test_gain_expression_by_hand():
    # A = 1 mS / 10 uS = 100, k = 4
    # kappa = 4 * 100 / (1 + 100 * 5) = 400 / 501 = 0.798403
    # G = 1 mS * 501 = 0.501 S, so 1/(G R1h) = 1/250.5 = 0.003992
    # beta = 1 / (1 + 0.2 + 0.003992) = 0.830570
    # gL R2 / (1 + k) = 20 uS * 2 kohm / 5 = 0.008
    # Av = 0.830570 * (1 + 0.798403 * 4) / 1.008 = 0.830570 * 4.193613 / 1.008 = 3.45542
    half = model.Half(**ROUND)
    found = model.gain_expression(half)
    say(f"kappa {model.kappa(half):.6f}, beta {model.beta(half):.6f}, Av {found:.5f} against 3.45542 by hand")
    assert model.kappa(half) == pytest.approx(0.798403, abs=1e-6)
    assert model.beta(half) == pytest.approx(0.830570, abs=1e-6)
    assert found == pytest.approx(3.45542, abs=2e-4)


def test_expression_against_nodal_solution():
    half = model.Half(**ROUND)
    expression = 20 * math.log10(model.gain_expression(half))
    nodal = 20 * math.log10(abs(model.closed_loop(half, 1.0)))
    say(f"expression {expression:.4f} dB, nodal {nodal:.4f} dB")
    assert abs(expression - nodal) < 0.02


def two_pole(gain: float, first_hz: float, second_hz: float):
    return lambda frequency: gain / ((1 + 1j * frequency / first_hz) * (1 + 1j * frequency / second_hz))


def closed_form_margin(gain: float, first_hz: float, second_hz: float) -> tuple[float, float]:
    # |T| = 1 where (1 + x^2)(1 + y^2) = T0^2 with y = x p1/p2, a quadratic in x^2
    ratio = (first_hz / second_hz) ** 2
    a, b, c = ratio, 1 + ratio, 1 - gain ** 2
    square = (-b + math.sqrt(b * b - 4 * a * c)) / (2 * a)
    crossing = math.sqrt(square) * first_hz
    return 180 - math.degrees(math.atan(crossing / first_hz) + math.atan(crossing / second_hz)), crossing


@pytest.mark.parametrize("gain, first_hz, second_hz", [(100, 1e5, 1e7), (1000, 1e4, 2e7), (20, 1e6, 5e6)])
def test_two_pole_margin_against_closed_form(gain, first_hz, second_hz):
    loop = two_pole(gain, first_hz, second_hz)
    found = model.phase_margin([loop(frequency) for frequency in model.SWEEP_HZ])
    expected, crossing = closed_form_margin(gain, first_hz, second_hz)
    say(f"T0 {gain}, poles {first_hz:g} and {second_hz:g} Hz: {found.degrees:.2f} deg at "
        f"{found.crossing_hz:.4g} Hz, closed form {expected:.2f} deg at {crossing:.4g} Hz")
    assert found.degrees == pytest.approx(expected, abs=0.3)
    assert found.crossing_hz == pytest.approx(crossing, rel=0.02)


def test_no_crossing_is_an_error():
    loop = two_pole(0.5, 1e5, 1e7)
    with pytest.raises(model.ModelError, match="never crosses"):
        model.phase_margin([loop(frequency) for frequency in model.SWEEP_HZ])


def test_margin_takes_the_least_crossing_in_both_orders():
    # A loop with a notch crosses unity three times; the margin is the least of the three
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    first = [cmath.rect(2, math.radians(-30)), cmath.rect(0.5, math.radians(-60)), cmath.rect(2, math.radians(-100)),
             cmath.rect(0.5, math.radians(-120)), cmath.rect(0.1, math.radians(-150))]
    found = model.phase_margin(first, frequencies)
    say(f"three crossings: {found.degrees:.1f} deg, {found.crossings} crossings")
    assert found.crossings == 3
    assert found.degrees == pytest.approx(70.0, abs=0.1)
    second = [cmath.rect(2, math.radians(-30)), cmath.rect(0.5, math.radians(-120)), cmath.rect(2, math.radians(-100)),
              cmath.rect(0.5, math.radians(-60)), cmath.rect(0.1, math.radians(-150))]
    found = model.phase_margin(second, frequencies)
    say(f"same crossings in the other order: {found.degrees:.1f} deg")
    assert found.degrees == pytest.approx(70.0, abs=0.1)


def test_garbled_response_is_refused():
    with pytest.raises(model.ModelError):
        model.phase_margin([1 + 0j], [1e3, 1e4])


def test_bandwidth_of_one_pole():
    pole = 3.3e6
    values = [10 / (1 + 1j * frequency / pole) for frequency in model.SWEEP_HZ]
    found = model.bandwidth(values)
    say(f"one pole at {pole:g} Hz: -3 dB at {found:.4g} Hz")
    assert found == pytest.approx(pole, rel=0.01)


def test_flat_response_has_no_bandwidth():
    with pytest.raises(model.ModelError, match="within 3 dB"):
        model.bandwidth([1 + 0j for _ in model.SWEEP_HZ])


def test_resistor_noise_by_hand():
    # R1h's current 4kT/R1h into s: with A near 1e6 the loop holds s, MBST and MOUT share the current as
    # 1/(1 + k) and k/(1 + k), and the output moves by i R2 k/(1 + k) = i R1h * 3.2 with R2/R1h = 4 and k = 4.
    # The gain is beta (1 + 3.2) with beta = 1/(1 + 0.2), so the input-referred weight is
    # R1h * 3.2 / (4.2 / 1.2) = 0.9143 R1h, and the two halves add in power.
    half = model.Half(**{**ROUND, "gds_ld": 1e-9, "gds_out": 0.0, "gds_sink": 0.0})
    parts = model.input_noise(half)
    hand = math.sqrt(2 * 4 * model.BOLTZMANN * 300.15 / half.r1h) * 0.9143 * half.r1h
    found = math.sqrt(parts["R1"])
    say(f"R1: {found * 1e9:.3f} nV/rtHz against {hand * 1e9:.3f} by hand")
    assert found == pytest.approx(hand, rel=0.01)


# Gain margin

def test_loop_sweep_extends_the_sweep_below():
    extra = model.LOOP_SWEEP_HZ[:model.LOOP_START_POINTS]
    say(f"loop sweep from {model.LOOP_SWEEP_HZ[0]:g} Hz, {len(extra)} points under {model.SWEEP_HZ[0]:g} Hz")
    assert model.LOOP_SWEEP_HZ[0] == model.CM_GAIN_HZ == 1e3
    assert model.LOOP_SWEEP_HZ[model.LOOP_START_POINTS:] == model.SWEEP_HZ
    assert all(low < high for low, high in zip(model.LOOP_SWEEP_HZ, model.LOOP_SWEEP_HZ[1:]))


def test_three_pole_gain_margin_by_hand():
    # T = 4 / (1 + s/p)^3 is at -180 deg where each pole gives 60 deg, at sqrt(3) p,
    # where |T| = 4 / (1 + 3)^1.5 = 0.5, so the margin is 20 log10(8/4) = 6.02 dB
    pole = 1e5
    values = [4 / (1 + 1j * frequency / pole) ** 3 for frequency in model.LOOP_SWEEP_HZ]
    found = model.gain_margin(values)
    say(f"three poles at {pole:g} Hz, A0 = 4: {found.decibels:.3f} dB at {found.crossing_hz:.4g} Hz, by hand "
        f"{20 * math.log10(2):.3f} dB at {math.sqrt(3) * pole:.4g} Hz")
    assert found.crossings == 1
    assert found.decibels == pytest.approx(20 * math.log10(2), abs=0.05)
    assert found.crossing_hz == pytest.approx(math.sqrt(3) * pole, rel=0.01)


def test_two_poles_give_no_gain_margin():
    loop = two_pole(1000, 1e4, 1e7)
    found = model.gain_margin([loop(frequency) for frequency in model.LOOP_SWEEP_HZ])
    say(f"two poles, phase down to {model.unwrap([loop(model.LOOP_SWEEP_HZ[-1])])[0]:.1f} deg: {found}")
    assert found is None


# The phase dips under -180 deg and comes back, so it crosses twice; each crossing lies halfway in phase
# between its points, where |T| is the geometric mean: sqrt(0.8 * 0.2) = 0.4 (7.96 dB) and
# sqrt(0.2 * 0.1) = 0.1414 (16.99 dB)
TWO_CROSSINGS = [
    # magnitudes, crossing of the least margin
    ((10, 0.8, 0.2, 0.1, 0.05), math.sqrt(1e4 * 1e5)),
    ((10, 0.1, 0.2, 0.8, 0.05), math.sqrt(1e5 * 1e6)),
]


@pytest.mark.parametrize("magnitudes, crossing_hz", TWO_CROSSINGS, ids=["lesser first", "lesser second"])
def test_gain_margin_takes_the_least_crossing(magnitudes, crossing_hz):
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7]
    phases = [-10, -170, -190, -170, -100]
    values = [cmath.rect(magnitude, math.radians(phase)) for magnitude, phase in zip(magnitudes, phases)]
    found = model.gain_margin(values, frequencies)
    say(f"|T| {magnitudes}: {found.decibels:.3f} dB at {found.crossing_hz:.4g} Hz over {found.crossings} crossings, "
        f"by hand {-20 * math.log10(0.4):.3f} dB at {crossing_hz:.4g} Hz")
    assert found.crossings == 2
    assert found.decibels == pytest.approx(-20 * math.log10(0.4), abs=1e-9)
    assert found.crossing_hz == pytest.approx(crossing_hz, rel=1e-9)


def test_gain_margin_counts_the_next_turn():
    # Steps of 120 deg cross -180 deg with |T| = sqrt(0.1 * 0.05) (23.0 dB) and -540 deg with
    # |T| = sqrt(0.8 * 0.6) (3.19 dB), so the least margin lies on the second turn
    frequencies = [1e3, 1e4, 1e5, 1e6, 1e7, 1e8]
    phases = [0, -120, -240, -360, -480, -600]
    magnitudes = [2, 0.1, 0.05, 0.5, 0.8, 0.6]
    values = [cmath.rect(magnitude, math.radians(phase)) for magnitude, phase in zip(magnitudes, phases)]
    found = model.gain_margin(values, frequencies)
    second = -20 * math.log10(math.sqrt(0.8 * 0.6))
    say(f"crossings of -180 and -540 deg: {found.crossings}, least {found.decibels:.3f} dB, by hand {second:.3f} dB")
    assert found.crossings == 2
    assert found.decibels == pytest.approx(second, abs=1e-9)
    assert found.crossing_hz == pytest.approx(math.sqrt(1e7 * 1e8), rel=1e-9)


GARBLED = [
    ("one point", [1 + 0j], [1e3]),
    ("lengths differ", [1 + 0j, 0.5 + 0j], [1e3, 1e4, 1e5]),
    ("nan", [1 + 0j, complex(math.nan, 0), 0.5 + 0j], [1e3, 1e4, 1e5]),
    ("zero", [1 + 0j, 0j, 0.5 + 0j], [1e3, 1e4, 1e5]),
    ("negative frequency", [1 + 0j, 0.5 + 0j], [-1e3, 1e4]),
    ("starts at 180 deg", [-4 + 0j, -2 + 0.1j, -1 + 0.5j], [1e3, 1e4, 1e5]),
]


@pytest.mark.parametrize("values, frequencies", [case[1:] for case in GARBLED], ids=[case[0] for case in GARBLED])
def test_garbled_gain_margin_input_fails(values, frequencies):
    with pytest.raises(model.ModelError) as error:
        model.gain_margin(values, frequencies)
    say(f"refused: {error.value}")


@pytest.mark.parametrize("start_deg, accepted", [(-89.9, True), (-90.1, False), (89.9, True), (90.1, False)])
def test_gain_margin_start_phase_edge(start_deg, accepted):
    values = [cmath.rect(2, math.radians(start_deg)), cmath.rect(0.5, math.radians(start_deg - 170))]
    if accepted:
        found = model.gain_margin(values, [1e3, 1e4])
        say(f"start at {start_deg} deg: accepted, {found}")
    else:
        with pytest.raises(model.ModelError, match="near 0 deg") as error:
            model.gain_margin(values, [1e3, 1e4])
        say(f"start at {start_deg} deg: {error.value}")


# Peaking

@pytest.mark.parametrize("zeta", [0.3, 0.45, 0.6])
def test_peaking_of_a_pole_pair_by_hand(zeta):
    # A pole pair at 10 MHz: the peak over the low-frequency gain is 1 / (2 zeta sqrt(1 - zeta^2))
    natural = 10e6

    def pair(half, frequency):
        x = frequency / natural
        return 1 / (1 - x * x + 2j * zeta * x)

    found = model.peaking(pair, model.Half(**ROUND))
    hand = -20 * math.log10(2 * zeta * math.sqrt(1 - zeta * zeta))
    say(f"zeta {zeta}: peaking {found:.4f} dB, by hand {hand:.4f} dB")
    assert found == pytest.approx(hand, abs=0.01)


def test_falling_response_has_no_peaking():
    found = model.peaking(lambda half, frequency: 1 / (1 + 1j * frequency / 1e6), model.Half(**ROUND))
    say(f"one pole: peaking {found} dB")
    assert found == 0.0


def test_peaking_refuses_a_dead_reference():
    with pytest.raises(model.ModelError, match="gain at 100000 Hz"):
        model.peaking(lambda half, frequency: 0j, model.Half(**ROUND))


# R2 as a ladder, and the compensation bank

def test_plain_ladder_is_r2():
    half = model.Half(**ROUND)
    found = model.ladder_admittance(half, 2j * math.pi * 1e6)
    say(f"plain R2 of {half.r2:g} ohm: {found}")
    assert found == (pytest.approx(1 / half.r2), pytest.approx(-1 / half.r2), pytest.approx(1 / half.r2))


def test_ladder_of_two_pieces_by_hand():
    # 1 kohm, 1 pF to ground, 1 kohm; then the switch of 100 ohm. With y = jwC at the middle node,
    # y(out, out) = (1 + y (R2 + Rs)) / (R1 + (R2 + Rs) (1 + y R1)) and y(out, s) = -1 / (same)
    half = model.Half(**dict(ROUND, r2=2100.0, ladder=((1000.0, 1e-12), (1000.0, 0.0), (100.0, 0.0))))
    omega = 2j * math.pi * 50e6
    y = omega * 1e-12
    denominator = 1000 + 1100 * (1 + y * 1000)
    found = model.ladder_admittance(half, omega)
    say(f"two pieces at 50 MHz: {found[0]:.4g}, {found[1]:.4g}, {found[2]:.4g}")
    assert found[0] == pytest.approx((1 + y * 1100) / denominator)
    assert found[1] == pytest.approx(-1 / denominator)
    assert found[2] == pytest.approx((1 + y * 1000) / denominator)


def test_spur_loads_the_selected_tap():
    # An open spur of 500 ohm into 2 pF hangs on the node before the switch
    base = dict(ROUND, r2=1100.0, ladder=((1000.0, 0.0), (100.0, 0.0)))
    omega = 2j * math.pi * 20e6
    spur = omega * 2e-12 / (1 + 500 * omega * 2e-12)
    with_spur = model.ladder_admittance(model.Half(**dict(base, spur=((500.0, 2e-12),))), omega)
    by_hand = model.ladder_admittance(model.Half(**dict(base, ladder=((1000.0, 0.0), (100.0, 0.0)))), omega)
    denominator = 1000 + 100 * (1 + spur * 1000)
    say(f"spur admittance {spur:.4g}: y(out, s) {with_spur[1]:.4g} against {-1 / denominator:.4g} by hand")
    assert with_spur[1] == pytest.approx(-1 / denominator)
    assert by_hand[1] == pytest.approx(-1 / 1100)


def test_bank_admittance_by_hand():
    # Three units of 1 pF on, each through 200 ohm, and 20 fF of off units
    half = model.Half(**dict(ROUND, c_unit=1e-12, units_on=3, r_unit_switch=200.0, c_off=20e-15))
    omega = 2j * math.pi * 100e6
    hand = 3 * omega * 1e-12 / (1 + omega * 200 * 1e-12) + omega * 20e-15
    found = model.bank_admittance(half, omega)
    say(f"bank at 100 MHz: {found:.4g} S, by hand {hand:.4g} S")
    assert found == pytest.approx(hand)


def test_transcapacitance_delays_the_main_loop():
    # A drain current that lags by wC/gm costs phase at the crossover, about atan(w C / gm)
    plain = model.Half(**ROUND)
    lagging = model.Half(**dict(ROUND, c_m_out=0.2e-12))
    before = model.phase_margin(model.response(model.main_return, plain))
    after = model.phase_margin(model.response(model.main_return, lagging))
    lag = math.degrees(math.atan(2 * math.pi * before.crossing_hz * 0.2e-12 / ROUND["gm_out"]))
    say(f"main-loop margin {before.degrees:.2f} deg, with MOUT's lag {after.degrees:.2f} deg, about {lag:.2f} deg less")
    assert before.degrees - after.degrees == pytest.approx(lag, rel=0.3)


@pytest.mark.parametrize("frequency", [1e3, 30e6])
def test_whole_loop_splits_into_both_loops(frequency):
    # Return ratios of two controlled sources multiply out: 1 + T(d) = (1 + T(MBST, MOUT dead)) (1 + T(MOUT))
    half = model.Half(**dict(ROUND, c_d_out=20e-15, c_m_boost=50e-15, c_m_out=0.2e-12))
    whole = model.whole_return(half, frequency)
    main = model.main_return(half, frequency)
    matrix = model.differential(half, frequency, boost_test=True, out_test=True)
    omega = 2j * math.pi * frequency
    boost = -model.solve(matrix, [-model.boost_admittance(half, omega), 0j, 0j])[model.D]
    say(f"{frequency:g} Hz: 1 + T(d) = {1 + whole:.5g}, (1 + T(MBST)) (1 + T(MOUT)) = {(1 + boost) * (1 + main):.5g}")
    assert 1 + whole == pytest.approx((1 + boost) * (1 + main), rel=1e-9)


# Common mode in time

CM = dict(ROUND, r_sense=100e3, gm_cm=40e-6, g_cm_gate=1e-6, c_cm_gate=3e-12, c_cm_input=30e-15, gm_cm_load=60e-6,
          g_cm_xo=62e-6, c_cm_xo=20e-15, c_cm_unit=0.5e-12, cm_units_on=3, r_cm_switch=800.0, c_cm_off=0.2e-12,
          c_unit=0.6e-12, units_on=4, r_unit_switch=300.0, c_off=0.3e-12, gds_tail=2e-6, c_tail=50e-15,
          c_d_s=20e-15, c_d_out=30e-15, c_in_s=0.2e-12, c_in_d=40e-15, c_s_min=0.1e-12, c_m_in_g=10e-15,
          c_m_in_s=5e-15, c_m_boost=8e-15, c_m_out=30e-15,
          ladder=((400.0, 5e-15), (600.0, 8e-15), (50.0, 0.0)), spur=((300.0, 4e-15), (500.0, 6e-15)))


@pytest.mark.parametrize("frequency", [1e3, 1e5, 3e6, 3e7, 3e8])
def test_cm_network_matches_the_common_mode_matrix(frequency):
    half = model.Half(**CM)
    rhs = [0j] * model.CM_NODES
    rhs[model.OUT] = 1.0
    matrix = model.solve(model.common_mode(half, frequency), rhs)[model.OUT]
    network = model.cm_network(half)
    drive = [0.0] * len(network.names)
    drive[model.OUT] = 1.0
    drawn = complex(network.solve(frequency, drive)[model.OUT])
    say(f"common-mode output impedance at {frequency:g} Hz: {abs(matrix):.6g} ohm from the matrix, "
        f"{abs(drawn):.6g} ohm from the drawn network")
    assert abs(drawn - matrix) <= 1e-9 * abs(matrix)


def test_rc_step_by_hand():
    # 10 uA into 10 kohm and 2 pF: 100 mV final, tau = 20 ns, 63.2 mV after one tau
    network = model.Network(["out"])
    network.branch("g", 0, None, 1e-4)
    network.branch("c", 0, None, 2e-12)
    found = model.network_step(network, 0, 10e-6)
    at_tau = float(numpy.interp(20e-9, found.time, found.out))
    say(f"RC step: final {found.final * 1e3:.4f} mV, tau {found.slowest_s * 1e9:.4f} ns, "
        f"{at_tau * 1e3:.4f} mV after one tau against 63.2121 mV")
    assert found.final == pytest.approx(0.1, rel=1e-12)
    assert found.slowest_s == pytest.approx(20e-9, rel=1e-9)
    assert at_tau == pytest.approx(0.1 * (1 - math.exp(-1)), rel=1e-3)
    assert found.out[-1] == pytest.approx(0.1, rel=1e-3)


def test_two_rc_step_by_hand():
    # 10 kohm and 2 pF, then 10 kohm to a second 2 pF node with 10 kohm to ground: G = [[2, -1], [-1, 2]] / 10k,
    # rates 1/20 ns and 3/20 ns, final 10 uA * 6.667 kohm at the driven node
    network = model.Network(["first", "second"])
    network.branch("g", 0, None, 1e-4)
    network.branch("g", 0, 1, 1e-4)
    network.branch("g", 1, None, 1e-4)
    network.branch("c", 0, None, 2e-12)
    network.branch("c", 1, None, 2e-12)
    found = model.network_step(network, 0, 10e-6)

    # The final voltages are 1/3 [2, 1] * 10 kohm * 10 uA = [66.7, 33.3] mV, and the start's deviation from them
    # splits into the modes [1, 1] and [1, -1] as -50 mV and -16.7 mV
    expected = [2 / 30 - 0.05 * math.exp(-t / 20e-9) - math.exp(-3 * t / 20e-9) / 60 for t in found.time]
    say(f"two RC: final {found.final * 1e3:.4f} mV against 66.6667, slowest {found.slowest_s * 1e9:.3f} ns against 20")
    assert found.final == pytest.approx(2 / 30, rel=1e-12)
    assert found.slowest_s == pytest.approx(20e-9, rel=1e-9)
    assert numpy.max(numpy.abs(found.out - expected)) < 1e-6


def test_node_without_capacitance_is_refused():
    network = model.Network(["out", "inner"])
    network.branch("g", 0, 1, 1e-4)
    network.branch("g", 1, None, 1e-4)
    network.branch("c", 0, None, 1e-12)
    with pytest.raises(model.ModelError, match="inner"):
        model.network_step(network, 0, 1e-6)


def test_unstable_network_is_refused():
    network = model.Network(["out"])
    network.branch("g", 0, None, -1e-4)
    network.branch("c", 0, None, 1e-12)
    with pytest.raises(model.ModelError, match="right half plane"):
        model.network_step(network, 0, 1e-6)


@pytest.mark.parametrize("function", [model.closed_loop, model.main_return, model.boost_return, model.whole_return,
                                      model.cm_return], ids=lambda function: function.__name__)
def test_sweep_matches_single_frequencies(function):
    half = model.Half(**CM)
    frequencies = [1e3, 1e5, 3e6, 3e7, 3e8]
    swept = model.response(function, half, frequencies)
    single = [function(half, frequency) for frequency in frequencies]
    worst = max(abs(one - other) / abs(other) for one, other in zip(swept, single))
    say(f"{function.__name__}: sweep against single points, largest relative difference {worst:.2e}")
    assert all(isinstance(value, complex) for value in single)
    assert worst <= 1e-12


def test_noise_of_a_sweep_matches_single_frequencies():
    half = model.Half(**CM)
    frequencies = numpy.array([1e4, 1e5, 1e7])
    swept = model.input_noise(half, frequencies)
    for index, frequency in enumerate(frequencies):
        single = model.input_noise(half, frequency)
        for name, value in single.items():
            assert swept[name][index] == pytest.approx(value, rel=1e-12)
    say(f"input noise of {len(swept)} sources at {len(frequencies)} frequencies, swept and one at a time")


def test_singular_matrix_raises():
    with pytest.raises(model.ModelError, match="singular"):
        model.solve([[1.0, 2.0], [2.0, 4.0]], [1.0, 0.0])

    # One singular point in a sweep fails the whole sweep: no element at all at DC
    bare = {name: 0.0 for name in ROUND}
    half = model.Half(**dict(bare, r1h=math.inf, r2=math.inf, r_sense=math.inf, c_s=1e-12, c_d=1e-12, c_out=1e-12))
    with pytest.raises(model.ModelError, match="singular"):
        model.response(model.closed_loop, half, [0.0, 1e6])
    say("a singular matrix raises ModelError, alone and inside a sweep")
