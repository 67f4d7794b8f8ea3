import math

import numpy
import pytest

from samsha import model, schedule
from samsha.model import ChargeModel, ModelError, Network

FS = 10e6
KT = model.BOLTZMANN * 300.0
PICO = 1e-12
FREQUENCIES = numpy.array([1e3, 1e4, 1e5, 167.84e3, 500e3, 1e6, 3e6, 4.9e6])


def corner(magnitude, low, high, steps=40):
    target = magnitude(0.0) / math.sqrt(2)
    for _ in range(steps):
        middle = (low + high) / 2
        if magnitude(middle) > target:
            low = middle
        else:
            high = middle
    return (low + high) / 2


def first_order_network(cs=1 * PICO, ch=9 * PICO):
    return Network(capacitors={"ch": ("h", ch), "cs": ("s", cs)},
                   switches=(("s", "h", "ph1"), ("s", "cm", "ph2")))


def shaper_model(cs=1 * PICO):
    network = model.shaper_network(cs, 0.43 * PICO, (0.2 * PICO,) * 3)
    return ChargeModel(network, schedule.shaper(), read_ns=90.0)


def shaper_gain(shaper, frequency_hz):
    return abs(shaper.response([frequency_hz], "h1", "h4")[0])


# hand-checked first-order corner

def test_first_order_corner_agrees_with_bisection():
    exact = model.first_order_corner(0.9, FS)
    found = corner(lambda frequency: abs(model.first_order(frequency, FS, 0.9, PICO)), 1e3, FS / 2, steps=80)
    assert exact == pytest.approx(found, rel=1e-9, abs=0)
    assert exact == pytest.approx(167.84e3, abs=10.0)


@pytest.mark.xfail(strict=True, reason="the corner at alpha = 0.9 and 10 MHz is 167.84 kHz, which rounds to 167.8 kHz")
def test_first_order_corner_hand_figure():
    assert round(model.first_order_corner(0.9, FS) / 1e3, 1) == 167.9


def test_first_order_estimate_hand_figure():
    assert round(model.first_order_estimate(1.0, 9.0, FS) / 1e3, 1) == 176.8
    assert model.alphas(9.0, 1.0, ())[0] == pytest.approx(0.9)


@pytest.mark.xfail(strict=True, reason="the estimate of 176.84 kHz is 5.36 % above the exact 167.84 kHz")
def test_first_order_estimate_error_hand_figure():
    error = model.first_order_estimate(1.0, 9.0, FS) / model.first_order_corner(0.9, FS) - 1
    assert round(100 * error, 1) == 5.3


@pytest.mark.parametrize("alpha", [
    0.1,
    0.0,
])
def test_first_order_corner_none_without_a_corner(alpha):
    assert abs(model.first_order(FS / 2, FS, alpha, PICO)) * PICO / (1 - alpha) > 1 / math.sqrt(2)
    assert model.first_order_corner(alpha, FS) is None


# exact model against the paper's equations

def test_first_order_network_matches_first_order():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    exact = charge.response(numpy.append(0.0, FREQUENCIES), "h", "h", packets_ns=[25.0])
    paper = model.first_order(numpy.append(0.0, FREQUENCIES), FS, 0.9, PICO)
    assert numpy.abs(exact) == pytest.approx(numpy.abs(paper), rel=1e-9, abs=0)


def test_second_order_network_matches_equation11():
    cs, ch = 1 * PICO, 9 * PICO
    network = Network(capacitors={"cs": ("bus", cs), "ch1": ("h1", ch), "ch2": ("h2", ch)},
                      switches=(("bus", "h1", "ph1"), ("bus", "h2", "ph2"), ("bus", "cm", "ph3")))
    plan = schedule.shaper(phases=3, staircase=False)
    exact = ChargeModel(network, plan, read_ns=42.0).response(FREQUENCIES, "h1", "h2", packets_ns=[2.5])
    paper = model.equation11(FREQUENCIES, FS, 0.9, cs, phases=3)
    assert numpy.abs(exact) == pytest.approx(numpy.abs(paper), rel=1e-9, abs=0)


def test_reengaged_history_matches_equation3():
    capacitors, switches = model.history("n", "n", 10 * PICO, (10 * PICO,) * 3)
    network = Network(capacitors=capacitors, switches=tuple(switches))
    plan = schedule.shaper(phases=3, staircase=False)
    packets = [2.5 + index * plan.period_ns / 3 for index in range(3)]
    assert packets == pytest.approx([2.5, 35.8333, 69.1667], abs=1e-4)

    # the history node alone integrates, so DC is left out
    before = ChargeModel(network, plan, read_ns=8.0).response(FREQUENCIES, "n", "n", packets_ns=packets)
    after = ChargeModel(network, plan, read_ns=32.0).response(FREQUENCIES, "n", "n", packets_ns=packets)
    alpha_o = model.alphas(10 * PICO, 0.0, (10 * PICO,) * 3)[2]
    assert alpha_o == pytest.approx((0.5, 0.5, 0.5))
    paper = model.equation3(FREQUENCIES, FS, 3, alpha_o)
    assert numpy.abs(after / before) == pytest.approx(numpy.abs(paper), rel=1e-9, abs=0)


# shaper network

def test_shaper_dc_gain_is_one_over_cs_fs():
    assert shaper_gain(shaper_model(), 0.0) * PICO * FS == pytest.approx(1.0, rel=1e-9, abs=0)


def test_shaper_bandwidth():
    shaper = shaper_model()
    bandwidth = corner(lambda frequency: shaper_gain(shaper, frequency), 100e3, 2e6, steps=24)
    assert 480e3 < bandwidth < 510e3


def test_doubled_cs_raises_the_bandwidth():
    shaper = shaper_model(cs=2 * PICO)
    assert shaper_gain(shaper, 0.0) * 2 * PICO * FS == pytest.approx(1.0, rel=1e-9, abs=0)
    assert shaper_gain(shaper, 600e3) > shaper_gain(shaper, 0.0) / math.sqrt(2)


def test_shaper_output_noise_is_kt_over_ch():
    # h4 is isolated at the read instant, so it holds kT/C of its own capacitor
    assert shaper_model().variance("h4") == pytest.approx(KT / (0.43 * PICO), rel=1e-9, abs=0)


# sharing, spread and thermal matrices

def test_sharing_of_the_first_order_network():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    assert charge.names == ["ch", "cs"]
    assert charge.sharing(frozenset({"ph1"})) == pytest.approx(numpy.array([[0.9, 0.9], [0.1, 0.1]]))
    assert charge.sharing(frozenset({"ph2"})) == pytest.approx(numpy.array([[1.0, 0.0], [0.0, 0.0]]))
    assert charge.sharing(frozenset()) == pytest.approx(numpy.eye(2))


def test_sharing_conserves_floating_charge_over_the_shaper():
    shaper = shaper_model()
    rail_stretches = 0
    for _, _, high in shaper.stretches:
        matrix = shaper.sharing(high)
        sums = matrix.sum(axis=0)
        assert numpy.all(numpy.isclose(sums, 1.0) | numpy.isclose(sums, 0.0))
        assert matrix @ matrix == pytest.approx(matrix)

        # in ph5 the bus and every engaged part of Cs go to the rail
        emptied = {name for name, total in zip(shaper.names, sums) if math.isclose(total, 0.0, abs_tol=1e-12)}
        if "ph5" in high:
            rail_stretches += 1
            assert emptied == {"cs1", "cs2", "cs3", "cs4"}
        else:
            assert emptied == set()
    assert rail_stretches > 0


def test_spread_sums_to_one_or_zero():
    shaper = shaper_model()
    for _, _, high in shaper.stretches:
        spread = shaper.spread(high, "h1")
        assert spread.sum() == pytest.approx(1.0)
        assert numpy.all(spread >= 0)
        total = shaper.spread(high, "bus").sum()
        assert total == pytest.approx(0.0 if "ph5" in high else 1.0)


def test_spread_follows_the_capacitance():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    assert charge.spread(frozenset({"ph1"}), "s") == pytest.approx([0.9, 0.1])
    assert charge.spread(frozenset({"ph2"}), "s") == pytest.approx([0.0, 0.0])
    assert charge.spread(frozenset(), "s") == pytest.approx([0.0, 1.0])


def test_spread_onto_a_node_without_capacitor_raises():
    network = Network(capacitors={"c": ("a", PICO)}, switches=(("a", "b", "ph1"),))
    charge = ChargeModel(network, schedule.first_order(), read_ns=75.0)
    assert charge.spread(frozenset({"ph1"}), "b") == pytest.approx([1.0])
    with pytest.raises(ModelError):
        charge.spread(frozenset(), "b")


def test_thermal_of_one_capacitor_reset_to_the_rail():
    network = Network(capacitors={"c": ("a", 2 * PICO)}, switches=(("a", "cm", "ph1"),))
    charge = ChargeModel(network, schedule.first_order(), read_ns=75.0)
    assert charge.thermal(frozenset({"ph1"}), 300.0) == pytest.approx(numpy.array([[KT * 2 * PICO]]), rel=1e-12, abs=0)
    assert charge.thermal(frozenset(), 300.0) == pytest.approx(numpy.zeros((1, 1)), abs=1e-40)


def test_thermal_of_two_joined_capacitors():
    network = Network(capacitors={"c1": ("a", PICO), "c2": ("b", PICO)}, switches=(("a", "b", "ph1"),))
    charge = ChargeModel(network, schedule.first_order(), read_ns=75.0)
    covariance = charge.thermal(frozenset({"ph1"}), 300.0)
    assert covariance.sum() == pytest.approx(0.0, abs=1e-12 * KT * PICO)
    assert numpy.diag(covariance) == pytest.approx([KT * PICO / 2] * 2, rel=1e-12, abs=0)


def test_thermal_of_capacitors_on_one_node():
    network = Network(capacitors={"c1": ("a", PICO), "c2": ("a", 2 * PICO)}, switches=(("a", "cm", "ph1"),))
    charge = ChargeModel(network, schedule.first_order(), read_ns=75.0)
    covariance = charge.thermal(frozenset({"ph1"}), 300.0)
    assert covariance == pytest.approx(KT * PICO / 3 * numpy.array([[1.0, 2.0], [2.0, 4.0]]), rel=1e-12, abs=0)


def test_first_order_noise():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    variance = charge.variance("h")
    assert variance == pytest.approx(KT / (9 * PICO), rel=1e-9, abs=0)
    frequencies = numpy.linspace(0.0, FS / 2, 4001)
    assert numpy.trapezoid(charge.noise(frequencies, "h"), frequencies) == pytest.approx(variance, rel=1e-6, abs=0)


# errors

@pytest.mark.parametrize("capacitors", [{}, {"c": ("a", 0.0)}, {"c": ("a", PICO), "d": ("b", -PICO)}])
def test_missing_or_non_positive_capacitor_raises(capacitors):
    with pytest.raises(ModelError):
        ChargeModel(Network(capacitors=capacitors, switches=()), schedule.first_order(), read_ns=75.0)


def test_switch_on_an_unknown_signal_raises():
    network = Network(capacitors={"c": ("a", PICO)}, switches=(("a", "cm", "ph3"),))
    with pytest.raises(ModelError):
        ChargeModel(network, schedule.first_order(), read_ns=75.0)


@pytest.mark.parametrize("read_ns", [0.5, 49.5, 50.5, 99.5, 100.5, 149.5])
def test_read_on_an_edge_raises(read_ns):
    with pytest.raises(ModelError):
        ChargeModel(first_order_network(), schedule.first_order(), read_ns=read_ns)


def test_read_node_without_capacitor_raises():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    for read in ("cm", "bus"):
        with pytest.raises(ModelError):
            charge.response([1e5], "h", read, packets_ns=[25.0])
        with pytest.raises(ModelError):
            charge.variance(read)


@pytest.mark.parametrize("packet_ns", [0.5, 49.5, 50.5, 99.5, 149.5])
def test_packet_on_an_edge_raises(packet_ns):
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    with pytest.raises(ModelError):
        charge.response([1e5], "h", "h", packets_ns=[packet_ns])


def test_source_node_not_in_the_network_raises():
    charge = ChargeModel(first_order_network(), schedule.first_order(), read_ns=75.0)
    with pytest.raises(ModelError):
        charge.response([1e5], "x", "h", packets_ns=[25.0])


def test_first_order_corner_at_half_fs():
    # (1 - a) / (1 + a) is 1/sqrt(2) here, so the corner is exactly fs/2
    assert model.first_order_corner(3 - 2 * math.sqrt(2), FS) == pytest.approx(FS / 2, rel=1e-6, abs=0)


@pytest.mark.parametrize("name, side", [("ph1", 1), ("ph2", 0), ("ph2", 1)])
def test_packet_on_an_edge_that_is_no_exact_decimal(name, side):
    drawn = schedule.shaper(phases=3, staircase=False)
    network = model.Network(
        capacitors={"cs": ("bus", PICO), "ch1": ("h1", 9 * PICO), "ch2": ("h2", 9 * PICO)},
        switches=(("bus", "h1", "ph1"), ("bus", "h2", "ph2"), ("bus", "cm", "ph3")),
    )
    charge = ChargeModel(network, drawn, 42.0)
    with pytest.raises(ModelError):
        charge.response([1e3], "h1", "h2", packets_ns=[drawn.signals[name][0][side]])


# equations (7) and (10) reduce to known filters

def test_equation10_without_incremental_capacitors_is_four_first_order_sections():
    frequencies = numpy.array([0.0, 50e3, 500e3, 3e6])
    fourth = numpy.abs(model.equation10(frequencies, FS, 0.9, (0.0, 0.0, 0.0), PICO))
    first = numpy.abs(model.first_order(frequencies, FS, 0.9, PICO))
    assert fourth / fourth[0] == pytest.approx((first / first[0]) ** 4, rel=1e-12, abs=0)


def test_equation7_without_incremental_capacitors_is_equation11():
    frequencies = numpy.array([0.0, 50e3, 500e3, 3e6])
    local = numpy.abs(model.equation7(frequencies, FS, 0.9, (0.0, 0.0, 0.0), PICO))
    conventional = numpy.abs(model.equation11(frequencies, FS, 0.9, PICO))
    assert local * PICO == pytest.approx(conventional * PICO, rel=1e-12, abs=0)
