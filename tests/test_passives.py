"""Passive sizing tests."""

import pytest

from yucsize import inductor, passives

BUDGET_NS = (passives.STARTUP_TARGET_S - passives.STARTUP_RESERVE_S) * 1e9


def say(text):
    print(text, flush=True)


class Fake:
    """A start-up model that reads each Cbyp's time from a table."""

    def __init__(self, times_ns):
        self.times_ns = {round(value * 1e13): time for value, time in zip(passives.CBYP_VALUES_F, times_ns)}

    def ready_s(self, corner_name, cbyp_f):
        assert corner_name == "ss_hot"
        return self.times_ns[round(cbyp_f * 1e13)] * 1e-9


@pytest.mark.parametrize("times, chosen", [
    ([60, BUDGET_NS - 0.1, BUDGET_NS + 0.1, 80, 90, 95], 1.5e-12),
    ([60, BUDGET_NS + 0.1, BUDGET_NS - 0.1, 80, 90, 95], 2.2e-12),
    ([60, 62, 64, 66, 68, BUDGET_NS - 0.1], 6.8e-12),
    ([BUDGET_NS + 0.1, 80, 85, 90, 95, 99], 1e-12),
])
def test_cbyp_is_the_largest_within_the_budget(times, chosen):
    found = passives.size_cbyp(Fake(times))
    say(f"start-up {times} ns against {BUDGET_NS:g} ns: Cbyp {found * 1e12:.3g} pF")
    assert found == chosen


@pytest.mark.parametrize("choice", [[0, 0, 0, 0], [9.6, 1, 3.4, 0.4]])
def test_device_choice_rounds_to_the_options(choice):
    sizer = passives.Sizer.__new__(passives.Sizer)
    picked = sizer.choice(choice)
    say(f"vector {choice}: {picked}")
    assert picked.m1_fingers == passives.M1_FINGERS[round(choice[0])]
    assert picked.m1_fingers % (2 * passives.UNITS) == 0
    assert picked.m2_fingers == passives.M2_FINGERS[round(choice[2])]
    assert (picked.m1_l_um, picked.m2_l_um) == (passives.LENGTHS_UM[round(choice[1])], passives.LENGTHS_UM[round(choice[3])])


def test_scaled_spiral_keeps_its_q_and_capacitance():
    model = inductor.model(inductor.Geometry(10.0, 2.1, 171.65, 4))
    half = passives.scaled(model, model.l_h / 2)
    for frequency in (3.1e9, 5e9):
        say(f"{frequency / 1e9:g} GHz: series {model.series(frequency):.4f} ohm, scaled {half.series(frequency):.4f} ohm")
        assert half.series(frequency) == pytest.approx(model.series(frequency) / 2, rel=1e-12)
    assert (half.cox_f, half.cs_f, half.rsub_ohm, half.csub_f) == (model.cox_f, model.cs_f, model.rsub_ohm, model.csub_f)
    assert half.l_h == pytest.approx(model.l_h / 2)


def test_library_refuses_an_inductance_off_its_grid():
    library = passives.Library.__new__(passives.Library)
    library.grid = passives.np.array(passives.SPIRAL_GRID_H)
    for henry in (passives.SPIRAL_GRID_H[0] * 0.99, passives.SPIRAL_GRID_H[-1] * 1.01):
        with pytest.raises(ValueError, match="outside the spiral library"):
            library.model(henry)


@pytest.mark.parametrize("order", [(1, 0), (0, 1)])
def test_within_takes_the_edges_in_either_order(order):
    band = [[1.0, 2.0][index] for index in order]
    assert passives.within(1.5, band) and passives.within(1.0, band) and passives.within(2.0, band)
    assert not passives.within(0.999, band) and not passives.within(2.001, band)
