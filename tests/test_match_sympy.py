"""Input match and gain closed forms against nodal analysis."""

import math
from functools import reduce

import mpmath
import pytest
import sympy
from sympy.polys.rings import ring

from yucsize.equations import match

GROUND = "0"

s = sympy.Symbol("s")
Ct, Cgd, Cc, Cgb, Cx, Cout, Cjs = sympy.symbols("Ct Cgd Cc Cgb Cx Cout Cjs", positive=True)
Lg, Ls, LL = sympy.symbols("Lg Ls LL", positive=True)
Rg, RL, Rs, R_lg, R_ls, R_ll = sympy.symbols("Rg RL Rs R_lg R_ls R_ll", positive=True)
gm, gds, gm2, gds2 = sympy.symbols("gm gds gm2 gds2", positive=True)
Ya = sympy.Symbol("Ya", positive=True)
SYMBOLS = (s, Ct, Cgd, Cc, Cgb, Cx, Cout, Cjs, Lg, Ls, LL, Rg, RL, Rs, R_lg, R_ls, R_ll, gm, gds, gm2, gds2, Ya)
RING, *_ = ring(SYMBOLS, sympy.QQ)

# Branches of the core's half
YG = 1 / Rg + s * Cgb
ZLG = R_lg + s * Lg
ZLS = R_ls + s * Ls
ZLL = R_ll + s * LL

# Element values for the spot check, lossless spirals and no Cgb
NUMBERS = {gm: 31.4e-3, Ct: 220e-15, Cgd: 92e-15, Ls: 350e-12, Lg: 5.2e-9, Cc: 1e-12, Rg: 5e3, Cgb: 0.0,
           gds: 2.1e-3, gm2: 30.8e-3, gds2: 2e-3, Cx: 160e-15, LL: 2e-9, RL: 300.0, Cout: 190e-15,
           R_lg: 0.0, R_ls: 0.0, R_ll: 0.0}
FREQUENCY_HZ = 4e9


def say(text):
    print(text, flush=True)


# Circuit elements
def admittance(a, b, y):
    return ("admittance", a, b, y)


def impedance(a, b, z):
    return ("admittance", a, b, 1 / z)


def capacitor(a, b, farad):
    return ("admittance", a, b, s * farad)


def transconductance(source_node, sink_node, plus, minus, g):
    """A current g (v_plus - v_minus) flowing through the device from source_node to sink_node."""
    return ("transconductance", source_node, sink_node, plus, minus, g)


def current(node, value):
    """A current value driven into node."""
    return ("current", node, value)


def voltage(node, value):
    return ("voltage", node, value)


# Rational functions as numerator and denominator polynomials
def fraction(form):
    """A sympy expression, or a numerator and denominator pair, as a pair of polynomials."""
    if isinstance(form, tuple):
        return form
    numerator, denominator = sympy.fraction(sympy.together(form))
    return RING.from_expr(numerator), RING.from_expr(denominator)


def expression(form):
    numerator, denominator = fraction(form)
    return numerator.as_expr() / denominator.as_expr()


def lowest_terms(form):
    """Numerator and denominator with their greatest common divisor taken out and a monic denominator."""
    numerator, denominator = fraction(form)
    numerator, denominator = numerator.cancel(denominator)
    scale = denominator.LC
    return numerator.quo_ground(scale), denominator.quo_ground(scale)


def same(a, b):
    """True when a and b are the same rational function, whose lowest terms are then identical."""
    return lowest_terms(a) == lowest_terms(b)


def at_infinity(form, symbol):
    """The limit of a rational function as symbol goes to infinity, from the leading coefficients."""
    numerator, denominator = fraction(form)
    index = SYMBOLS.index(symbol)
    top, bottom = numerator.degree(index), denominator.degree(index)
    assert top <= bottom, f"{expression(form)} diverges as {symbol} goes to infinity"
    if top < bottom:
        return RING.zero, RING.one
    return numerator.coeff_wrt(index, top), denominator.coeff_wrt(index, bottom)


def evaluate(form, values):
    """The value of a rational function at numbers, summed term by term at 40 digits."""
    numerator, denominator = fraction(form)
    missing = [str(symbol) for index, symbol in enumerate(SYMBOLS)
               if symbol not in values and max(numerator.degree(index), denominator.degree(index)) > 0]
    if missing:
        raise ValueError(f"no value for {', '.join(missing)}")
    point = [mpmath.mpmathify(values.get(symbol, 0)) for symbol in SYMBOLS]

    def total(polynomial):
        return mpmath.fsum(mpmath.mpf(int(coefficient.numerator)) / int(coefficient.denominator)
                           * mpmath.fprod(value**power for value, power in zip(point, monomial) if power)
                           for monomial, coefficient in polynomial.terms())

    with mpmath.workdps(40):
        return complex(total(numerator) / total(denominator))


# Nodal analysis
def determinant(rows):
    """Cofactor expansion along the first row, skipping zeros, which suits the sparse nodal matrices."""
    if len(rows) == 1:
        return rows[0][0]
    total = RING.zero
    for column, entry in enumerate(rows[0]):
        if entry:
            minor = determinant([row[:column] + row[column + 1:] for row in rows[1:]])
            total = total + entry * minor if column % 2 == 0 else total - entry * minor
    return total


def solve(elements, node):
    """Stamp the KCL equations of every free node and return the voltage of node as a polynomial pair."""
    fixed = {GROUND: 0}
    nodes = []
    for element in elements:
        kind = element[0]
        if kind == "voltage":
            fixed[element[1]] = element[2]
        elif kind == "admittance":
            nodes += element[1:3]
        elif kind == "transconductance":
            nodes += element[1:5]
        elif kind == "current":
            nodes.append(element[1])
        else:
            raise ValueError(f"unknown element {kind!r}")
    free = [name for name in dict.fromkeys(nodes) if name not in fixed]
    if node not in free:
        raise ValueError(f"node {node!r} is not a free node of the circuit")
    unknown = {name: sympy.Symbol(f"v_{name}") for name in free}

    def v(name):
        return fixed[name] if name in fixed else unknown[name]

    # Sum the currents leaving each node
    leaving = {name: 0 for name in free}

    def add(name, value):
        if name in leaving:
            leaving[name] += value

    for element in elements:
        kind = element[0]
        if kind == "admittance":
            _, a, b, y = element
            add(a, y * (v(a) - v(b)))
            add(b, y * (v(b) - v(a)))
        elif kind == "transconductance":
            _, source_node, sink_node, plus, minus, g = element
            add(source_node, g * (v(plus) - v(minus)))
            add(sink_node, -g * (v(plus) - v(minus)))
        elif kind == "current":
            add(element[1], -element[2])

    # Clear each row's denominators
    matrix, rhs = sympy.linear_eq_to_matrix([leaving[name] for name in free], [unknown[name] for name in free])
    rows = []
    for index in range(len(free)):
        entries = [fraction(entry) for entry in list(matrix.row(index)) + [rhs[index]]]
        multiple = reduce(lambda a, b: a.lcm(b), (denominator for _, denominator in entries))
        rows.append([numerator * multiple.exquo(denominator) for numerator, denominator in entries])

    # Solve by Cramer's rule
    size = len(free)
    common = determinant([row[:size] for row in rows])
    if not common:
        raise ValueError(f"singular nodal matrix on nodes {', '.join(free)}")
    column = free.index(node)
    return determinant([row[:column] + [row[size]] + row[column + 1:size] for row in rows]), common


# Circuit blocks of one half
def gate_and_source():
    return [
        admittance("g", GROUND, YG),
        capacitor("g", "s", Ct),
        capacitor("g", "x", Cgd),
        transconductance("x", "s", "g", "s", gm),
        admittance("x", "s", gds),
        impedance("s", GROUND, ZLS),
    ]


def cascode():
    return [
        transconductance("out", "x", GROUND, "x", gm2),
        admittance("out", "x", gds2),
        capacitor("x", GROUND, Cx),
    ]


def core_load():
    return [impedance("out", GROUND, ZLL), impedance("out", GROUND, RL), capacitor("out", GROUND, Cout)]


def series_branch():
    return [impedance("in", "c", 1 / (s * Cc)), impedance("c", "g", ZLG)]


def paper_circuit(source):
    """The reference paper's half: no Cgd, gds, gds2, Cx or gate loss, lossless spirals, RL + LL across Cout."""
    return [
        source,
        impedance("in", "c", 1 / (s * Cc)),
        impedance("c", "g", s * Lg),
        capacitor("g", "s", Ct),
        transconductance("x", "s", "g", "s", gm),
        impedance("s", GROUND, s * Ls),
        transconductance("out", "x", GROUND, "x", gm2),
        impedance("out", "peak", RL),
        impedance("peak", GROUND, s * LL),
        capacitor("out", GROUND, Cout),
    ]


# Derived forms, with a 1 V drive for the gain so v_out is vout / vin
def derived_gate():
    return solve([current("g", 1)] + gate_and_source() + cascode() + core_load(), "g")


def derived_series():
    return solve([current("in", 1)] + series_branch() + gate_and_source() + cascode() + core_load(), "in")


def derived_gain():
    return solve([voltage("in", 1)] + series_branch() + gate_and_source() + cascode() + core_load(), "out")


# Closed forms with the same elements
def core_yl():
    return 1 / match.parallel_load(s, LL, R_ll, RL, Cout)


def core_yx():
    return match.cascode_admittance(s * Cx, gm2, gds2, core_yl())


def core_gate():
    return match.gate_impedance(s * Ct, YG, s * Cgd, core_yx(), gm, gds, 1 / ZLS)


def core_series():
    return 1 / (s * Cc) + ZLG + core_gate()


def core_gain():
    return match.voltage_gain(1 / (s * Cc) + ZLG, s * Ct, YG, s * Cgd, core_yx(), gm, gds, 1 / ZLS, gm2, gds2,
                              core_yl())


# Forms as the reference paper prints them
def equation3():
    omega_t = gm / Ct
    return 1 / (s * Ct) + s * (Ls + Lg) + omega_t * Ls


def equation4(zin):
    h = Rs / zin
    return -(gm * h / (s * Ct * Rs)) * RL * (1 + s * LL / RL) / (1 + s * RL * Cout + s**2 * LL * Cout)


def test_helpers_reject_bad_input():
    say("nodal solver on a divider, an unknown element, a missing node and a floating node")
    divider = solve([voltage("in", 1), impedance("in", "mid", Rs), impedance("mid", GROUND, RL)], "mid")
    say(f"  divider v_mid = {expression(divider)}")
    assert same(divider, RL / (Rs + RL))
    assert not same(divider, Rs / (Rs + RL))
    with pytest.raises(ValueError, match="unknown element"):
        solve([("resistor", "in", GROUND, Rs)], "in")
    with pytest.raises(ValueError, match="not a free node"):
        solve([current("in", 1), impedance("in", GROUND, Rs)], "out")
    with pytest.raises(ValueError, match="singular"):
        solve([current("in", 1), impedance("in", GROUND, Rs), current("float", 1)], "in")

    say("limits and values on short cases")
    assert same(at_infinity(Rs * Cc / (1 + RL * Cc), Cc), Rs / RL)
    assert same(at_infinity(Rs / (1 + RL * Cc), Cc), 0)
    with pytest.raises(AssertionError, match="diverges"):
        at_infinity(Rs * Cc**2 / (1 + RL * Cc), Cc)
    assert evaluate(Rs / (Rs + RL), {Rs: 50.0, RL: 150.0}) == pytest.approx(0.25, rel=1e-15)
    with pytest.raises(ValueError, match="no value for RL"):
        evaluate(Rs / (Rs + RL), {Rs: 50.0})


def test_gate_impedance():
    say("gate impedance with Rg, Cgb, Cgd, gds, lossy Ls and the loaded cascode")
    numerator, denominator = derived_gate()
    say(f"  derived from {len(gate_and_source() + cascode() + core_load()) + 1} elements, "
        f"{len(numerator.terms())} and {len(denominator.terms())} terms")
    assert same((numerator, denominator), core_gate())
    say("  equals match.gate_impedance")


def test_series_impedance():
    say("series branch Cc, Lg with its loss and the gate")
    assert same(derived_series(), core_series())
    say("  equals 1/(s Cc) + R_lg + s Lg + match.gate_impedance")


def test_equation3_limit():
    say("Equation 3 with Cc to infinity and Cgd, gds, yg gone")
    circuit = [
        current("in", 1),
        impedance("in", "c", 1 / (s * Cc)),
        impedance("c", "g", s * Lg),
        capacitor("g", "s", Ct),
        transconductance("x", "s", "g", "s", gm),
        impedance("s", GROUND, s * Ls),
    ] + cascode() + core_load()
    derived = solve(circuit, "in")
    limit = at_infinity(derived, Cc)
    say(f"  derived Zin = {sympy.apart(expression(limit), s)}")
    assert same(limit, equation3())

    # Let the closed form see the full cascode, which drops out without Cgd and gds
    closed = at_infinity(1 / (s * Cc) + s * Lg + match.gate_impedance(s * Ct, 0, 0, core_yx(), gm, 0, 1 / (s * Ls)),
                         Cc)
    assert same(closed, equation3())
    say("  derived and 1/(s Cc) + s Lg + match.gate_impedance equal Equation 3")

    say("finite Cc in series with Ct")
    cs = Ct * Cc / (Ct + Cc)
    assert same(derived, 1 / (s * cs) + s * (Lg + Ls) + gm * Ls / Ct)
    say("  Zin = 1/(s Cs) + s (Lg + Ls) + gm Ls / Ct with Cs = Ct Cc / (Ct + Cc)")


def test_gain():
    say("gain from vin to vout with the core's parallel load")
    numerator, denominator = derived_gain()
    say(f"  derived from {len(series_branch() + gate_and_source() + cascode() + core_load()) + 1} elements, "
        f"{len(numerator.terms())} and {len(denominator.terms())} terms")
    assert same((numerator, denominator), core_gain())
    say("  equals match.voltage_gain")


def test_equation4_limit():
    say("Equation 4 with the paper's series load, Cc to infinity")
    derived = at_infinity(solve(paper_circuit(voltage("in", 1)), "out"), Cc)
    zin = at_infinity(solve(paper_circuit(current("in", 1)), "in"), Cc)
    assert same(zin, equation3())
    assert same(derived, equation4(equation3()))
    say(f"  derived vout/vin = {sympy.factor(expression(derived))}")
    say("  equals Equation 4 with H = Rs / Zin and Zin of Equation 3")

    yl = 1 / match.series_load(s, LL, RL, Cout)
    yx = match.cascode_admittance(0, gm2, 0, yl)
    closed = at_infinity(match.voltage_gain(1 / (s * Cc) + s * Lg, s * Ct, 0, 0, yx, gm, 0, 1 / (s * Ls), gm2, 0,
                                            yl), Cc)
    assert same(closed, equation4(equation3()))
    say("  match.voltage_gain with match.series_load equals Equation 4")


def inner_node_circuit(source):
    """The core's half with Ya from the node between Cc and Lg to VSS and Cjs beside Ls."""
    return ([source, impedance("in", "a", 1 / (s * Cc)), admittance("a", GROUND, Ya), impedance("a", "g", ZLG),
             capacitor("s", GROUND, Cjs)] + gate_and_source() + cascode() + core_load())


def test_gain_with_an_inner_shunt():
    say("gain and series impedance with a shunt between Cc and Lg and the source junction")
    ys = 1 / ZLS + s * Cjs
    gate = match.gate_impedance(s * Ct, YG, s * Cgd, core_yx(), gm, gds, ys)
    series = 1 / (s * Cc) + 1 / (Ya + 1 / (ZLG + gate))
    assert same(solve(inner_node_circuit(current("in", 1)), "in"), series)
    say("  Zin series equals 1/(s Cc) + 1 / (Ya + 1 / (Z_Lg + match.gate_impedance))")
    gain = match.voltage_gain(ZLG, s * Ct, YG, s * Cgd, core_yx(), gm, gds, ys, gm2, gds2, core_yl(),
                              z_first=1 / (s * Cc), y_inner=Ya)
    derived = solve(inner_node_circuit(voltage("in", 1)), "out")
    assert same(derived, gain)
    say("  vout/vin equals match.voltage_gain with z_first and y_inner")

    # Leaving the shunt at the input node instead is a different circuit
    wrong = match.voltage_gain(1 / (s * Cc) + ZLG, s * Ct, YG, s * Cgd, core_yx(), gm, gds, ys, gm2, gds2, core_yl())
    assert not same(derived, wrong)
    say("  without the inner node: differs")


def test_wrong_forms_fail():
    say("wrong forms against the derived ones")
    finite = solve(paper_circuit(current("in", 1)), "in")
    zin = at_infinity(finite, Cc)
    gain = at_infinity(solve(paper_circuit(voltage("in", 1)), "out"), Cc)
    checks = {
        "Equation 3 without gm Ls / Ct": (zin, 1 / (s * Ct) + s * (Ls + Lg)),
        "Equation 4 with its sign flipped": (gain, -equation4(equation3())),
        "Cc in parallel with Ct": (finite, 1 / (s * (Ct + Cc)) + s * (Lg + Ls) + gm * Ls / Ct),
    }
    for name, (derived, wrong) in checks.items():
        assert not same(derived, wrong), name
        say(f"  {name}: differs")


def test_spot_check():
    say(f"numbers at {FREQUENCY_HZ / 1e9:g} GHz")
    number = {symbol.name: value for symbol, value in NUMBERS.items()}
    sn = 2j * math.pi * FREQUENCY_HZ
    yg = 1 / number["Rg"] + sn * number["Cgb"]
    ys = 1 / (number["R_ls"] + sn * number["Ls"])
    z_series = 1 / (sn * number["Cc"]) + number["R_lg"] + sn * number["Lg"]
    yl = 1 / match.parallel_load(sn, number["LL"], number["R_ll"], number["RL"], number["Cout"])
    yx = match.cascode_admittance(sn * number["Cx"], number["gm2"], number["gds2"], yl)
    gate = match.gate_impedance(sn * number["Ct"], yg, sn * number["Cgd"], yx, number["gm"], number["gds"], ys)
    gain = match.voltage_gain(z_series, sn * number["Ct"], yg, sn * number["Cgd"], yx, number["gm"], number["gds"],
                              ys, number["gm2"], number["gds2"], yl)
    core = {"Z gate": gate, "Zin series": z_series + gate, "vout/vin": gain}

    # Put the numbers into the derived forms
    values = {**NUMBERS, s: mpmath.mpc(0, 2 * mpmath.pi * FREQUENCY_HZ)}
    derived = {"Z gate": derived_gate(), "Zin series": derived_series(), "vout/vin": derived_gain()}
    for name, form in derived.items():
        found = evaluate(form, values)
        error = abs(found - core[name]) / abs(core[name])
        say(f"  {name}: derived {found.real:.6g} {found.imag:+.6g}j, core {core[name].real:.6g} "
            f"{core[name].imag:+.6g}j, relative error {error:.2e}")
        assert error < 1e-9, name

    # Show a 1e-6 change in Lg is seen at this tolerance
    moved = evaluate(derived["Zin series"], {**values, Lg: NUMBERS[Lg] * (1 + 1e-6)})
    error = abs(moved - core["Zin series"]) / abs(core["Zin series"])
    say(f"  Zin series with Lg up by 1e-6: relative error {error:.2e}")
    assert error > 1e-9
