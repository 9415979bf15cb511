"""Test half circuit case."""

from dataclasses import dataclass
from pathlib import Path

from jinja2 import Environment, FileSystemLoader, StrictUndefined

from yucsize import gmid, ngspice, spec
from yucsize.equations import half

CASE = Path(__file__).resolve().parent / "cases" / "noise" / "half.yaml"
OP_HEADER = ["src", "vgs1", "vds1", "vgs2", "vds2", "id1", "id2", "gm1", "gm2"]


@dataclass(frozen=True)
class Case:
    corner: str
    device: dict
    bias: dict
    elements: half.Elements


def load_case(path=CASE):
    data = spec.read_yaml(path)
    try:
        return Case(str(data["corner"]), dict(data["device"]), dict(data["bias"]),
                    half.Elements.from_mapping(data["elements"]))
    except (KeyError, TypeError, ValueError) as error:
        raise AssertionError(f"{path}: {error}") from None


def render(case, elements, analysis, output):
    """The test half's deck for one analysis (op, ac or noise) with the given elements."""
    corner = spec.corner(case.corner)
    values = {name: f"{value:.9g}" for name, value in vars(elements).items() if isinstance(value, (int, float))}
    series = {f"{name}_r": f"{value:.9g}" for name, value in elements.series_resistances().items()}
    low, high = half.band()
    environment = Environment(loader=FileSystemLoader(CASE.parent), undefined=StrictUndefined,
                              keep_trailing_newline=True)
    return environment.get_template("half.sp.j2").render(
        analysis=analysis, corner=corner.name, mos=corner.mos, temp_c=f"{corner.temp_c:g}",
        model=case.device["model"], w_um=f"{case.device['w_um']:g}", l_um=f"{case.device['l_um']:g}",
        fingers=case.device["fingers"], vb_v=f"{case.bias['vb_v']:g}", vdd_v=f"{case.bias['vdd_v']:g}",
        points=half.BAND_POINTS, f_low_hz=f"{low:.9g}", f_high_hz=f"{high:.9g}", output=output,
        **values, **series)


def operating_point(folder, case, output="half.txt"):
    """Run the test half's op and take M1 and M2 from the table at it.

    M2's source is M1's drain, so M2 is taken at VSB = M1's VDS, at its VDS and the
    VGS at which the table carries its current. The point at M2's VGS as read is
    returned beside it.
    """
    data, warnings = ngspice.run(folder, "half_op.sp", render(case, case.elements, "op", output), output, OP_HEADER,
                                 rows=1)
    for warning in warnings:
        print(f"  ngspice: {warning}", flush=True)
    _, vgs1, vds1, vgs2, vds2, id1, id2, gm1, gm2 = data[0]
    print(f"  op: M1 VGS {vgs1:.4f} V, VDS {vds1:.4f} V, ID {id1 * 1e3:.4f} mA, gm {gm1 * 1e3:.2f} mS; "
          f"M2 VGS {vgs2:.4f} V, VDS {vds2:.4f} V, ID {id2 * 1e3:.4f} mA, gm {gm2 * 1e3:.2f} mS", flush=True)
    tables = gmid.load(case.device["model"], case.corner)
    length_um, fingers = case.device["l_um"], case.device["fingers"]
    m1 = tables.at(vgs1, vds1, length_um, fingers)
    m2_as_read = tables.at(vgs2, vds2, length_um, fingers, vds1)
    m2 = tables.at(tables.vgs_for(id2, vds2, length_um, fingers, vds1), vds2, length_um, fingers, vds1)
    print(f"  table: M1 ID {m1.id_a * 1e3:.4f} mA, gm {m1.gm_s * 1e3:.2f} mS; M2 at VSB {vds1:.4f} V and its VGS as "
          f"read ID {m2_as_read.id_a * 1e3:.4f} mA, gm {m2_as_read.gm_s * 1e3:.2f} mS; M2 at VGS {m2.vgs_v:.4f} V for "
          f"its current, gm {m2.gm_s * 1e3:.2f} mS; junctions M1 {m1.cjs_f * 1e15:.1f} fF source, "
          f"{m1.cjd_f * 1e15:.1f} fF drain, M2 {m2.cjs_f * 1e15:.1f} fF source, {m2.cjd_f * 1e15:.1f} fF drain",
          flush=True)
    return m1, m2, m2_as_read
