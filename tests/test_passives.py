"""Passive sizing tests."""

from types import SimpleNamespace

import pytest

from yucsize import passives

BUDGET_NS = (passives.STARTUP_TARGET_S - passives.STARTUP_RESERVE_S) * 1e9


def say(text):
    print(text, flush=True)


class Fake:
    """A start-up model that reads each Cbyp's time from a table."""

    times_ns = {}

    def __init__(self, sizer, values):
        pass

    def ready_s(self, item, cbyp_f):
        return self.times_ns[round(cbyp_f * 1e13)] * 1e-9


@pytest.mark.parametrize("times, chosen", [
    ([70, BUDGET_NS - 0.1, BUDGET_NS + 0.1, 80, 90], 3.3e-12),
    ([70, BUDGET_NS + 0.1, BUDGET_NS - 0.1, 80, 90], 4.7e-12),
    ([60, 62, 64, 66, BUDGET_NS - 0.1], 10e-12),
    ([BUDGET_NS + 0.1, 80, 85, 90, 95], 2.2e-12),
])
def test_cbyp_is_the_largest_within_the_budget(monkeypatch, times, chosen):
    Fake.times_ns = {round(value * 1e13): time for value, time in zip(passives.CBYP_VALUES_F, times)}
    monkeypatch.setattr(passives, "Startup", Fake)
    sizer = SimpleNamespace(nf_corner=None)
    found, _ = passives.size_cbyp(sizer, {})
    say(f"start-up {times} ns against {BUDGET_NS:g} ns: Cbyp {found * 1e12:.3g} pF")
    assert found == chosen
