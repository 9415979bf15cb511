"""Sizing record invariants."""

import math
from dataclasses import replace
from pathlib import Path
from typing import NamedTuple

import numpy as np

from . import block, gmid, passives, record, spec
from .equations import half, match
from .equations.noise import REFERENCE_K, equation7

NF_TOLERANCE = 0.01
NF_CORRELATION = 0.4j
REDUCED = half.LOSSES | {"rg", "cgd", "cgb", "pad", "gate net", "shunt", "cc", "cascode noise"}


class Result(NamedTuple):
    name: str
    broken: bool
    figure: str


def say(text):
    print(text, flush=True)


def resistance_band(s11_max_db):
    """The Re(Zin) / Rs range that a real Zin needs for S11 at the limit."""
    reflection = 10 ** (s11_max_db / 20)
    low = (1 - reflection) / (1 + reflection)
    return low, 1 / low


def omega_t_ls(tt):
    """omega_T Ls = Rs at tt."""
    error = match.omega_t_ls_error(tt.elements, tt.m1)
    broken = not abs(error) <= match.OMEGA_T_TOLERANCE
    ct = tt.m1.cgs_total_f + tt.elements.cex_f
    return Result("omega_T Ls = Rs at tt", broken,
                  f"omega_T Ls is {1 + error:.4f} Rs ({error:+.2%}, tolerance {match.OMEGA_T_TOLERANCE:.0%}), "
                  f"gm {tt.m1.gm_s * 1e3:.2f} mS, Ct {ct * 1e15:.1f} fF, Ls {tt.elements.ls_h * 1e12:.1f} pH")


def excursion(ratios, band_grid, low, high):
    """The point of Re(Zin) / Rs farthest outside low to high, or nearest an edge, on a log scale.

    ratios maps each corner to its values over band_grid; the earlier corner and the
    lower frequency win a tie. The distance is positive outside the band.
    """
    worst = None
    for corner, values in ratios.items():
        values = np.asarray(values, dtype=float)
        if values.shape != np.shape(band_grid) or values.size == 0:
            raise ValueError(f"{values.size} values of Re(Zin) at {corner} against {np.size(band_grid)} frequencies")
        if not np.all(np.isfinite(values)):
            raise ArithmeticError(f"Re(Zin) is not a number at {corner}")
        logs = np.log(np.maximum(values, 1e-300))
        distance = np.maximum(math.log(low) - logs, logs - math.log(high))
        index = int(np.argmax(distance))
        if worst is None or distance[index] > worst[0]:
            worst = (float(distance[index]), float(values[index]), float(band_grid[index]), corner)
    if worst is None:
        raise ValueError("no corner to check Re(Zin) at")
    return worst


def re_zin(halves, band_grid, s11_max_db):
    """Re(Zin) = Rs across the band at every corner, within the band that the S11 limit allows."""
    low, high = resistance_band(s11_max_db)
    ratios = {item.corner.name: np.real(match.Match(item.elements, item.m1, item.m2).input_impedance(band_grid))
              / item.elements.rs_ohm for item in halves}
    distance, ratio, frequency, corner = excursion(ratios, band_grid, low, high)
    return Result("Re(Zin) = Rs across the band", distance > 0,
                  f"Re(Zin) reaches {ratio:.3f} Rs at {frequency / 1e9:.3f} GHz at {corner}, "
                  f"band {low:.3f} to {high:.3f} Rs from the specification's S11 of {s11_max_db:g} dB")


def nf_reduction(halves, frequency_hz):
    """The predicted NF's code reduced to Equation 7 at every corner."""
    found = {}
    for item in halves:
        point = item.m1
        ct = point.cgs_total_f + item.elements.cex_f
        # Take the spirals as plain L, since Equation 7 knows no spiral capacitance
        elements = replace(item.elements, spirals=None, ls_h=item.elements.rs_ohm * ct / point.gm_s)
        model = half.HalfCircuit(elements, point, item.m2, without=REDUCED, correlation=NF_CORRELATION,
                                 device_temp_k=REFERENCE_K)
        factor, _ = model.minimized_factor(frequency_hz)
        expected = equation7(point.gm_s, point.alpha, point.gamma, point.delta, point.cgs_f, ct, elements.rs_ohm,
                             frequency_hz)
        error = (factor - 1) / (expected - 1) - 1
        if not math.isfinite(error):
            raise ArithmeticError(f"the reduced noise factor is not a number at {item.corner.name}")
        found[item.corner.name] = (error, factor - 1, expected - 1)
    corner = match.worst_corner({name: abs(values[0]) for name, values in found.items()})
    error, model, expected = found[corner]
    return Result("predicted NF reduces to Equation 7", not abs(error) <= NF_TOLERANCE,
                  f"F - 1 {model:.5f} against Equation 7's {expected:.5f} at {corner} ({error:+.2%}, "
                  f"tolerance {NF_TOLERANCE:.0%})")


def supply(currents_ma, allotment_ma, target_ma=passives.SUPPLY_TARGET_MA):
    """Both halves and the bias allotment within the supply target at every corner."""
    totals, past = passives.budget(currents_ma, allotment_ma, target_ma)
    corner = max(totals, key=totals.get)
    return Result("supply current within its target", bool(past),
                  f"2 x {currents_ma[corner]:.4g} mA + {allotment_ma:.4g} mA = {totals[corner]:.4g} mA at {corner}, "
                  f"target {target_ma:g} mA")


def check(path, folder=gmid.BUILD, corners=None):
    """Every invariant of a sizing record; an unreadable record or table raises InputError."""
    path = Path(path)
    data = record.load(path)
    values = block.network(data, path)
    specification = spec.load_spec()
    names = list(spec.load_corners()) if corners is None else list(corners)
    if "tt" not in names:
        raise ValueError("the corner list has no tt, where omega_T Ls = Rs is held")
    halves = [block.half(data, name, path, folder, values) for name in names]
    tt = halves[names.index("tt")]
    grid = half.band_grid(half.band())
    allotment = float(specification["current"]["bias_max_ma"])
    return [
        supply(record.half_currents(data, path, names), allotment),
        omega_t_ls(tt),
        re_zin(halves, grid, float(specification["limits"]["s11_max_db"])),
        nf_reduction(halves, float(specification["band"]["f_tone_hz"])),
    ]


def report(results):
    """Print each invariant and return the broken ones."""
    for result in results:
        say(f"{'broken' if result.broken else 'holds'}: {result.name}: {result.figure}")
    return [result for result in results if result.broken]
