# ============================================================================
# netlist : SPICE netlists from jinja2 templates
# ============================================================================

import jinja2

from blocksizer.devices import um
from blocksizer.equations import Port, lsb

_ENVIRONMENT = jinja2.Environment(
    loader=jinja2.PackageLoader("blocksizer.netlist", "templates"),
    undefined=jinja2.StrictUndefined,
    trim_blocks=True,
    lstrip_blocks=True,
    keep_trailing_newline=True,
)
_ENVIRONMENT.filters["um"] = um


def render(template: str, **values) -> str:
    return _ENVIRONMENT.get_template(template).render(**values)


def parameters(name: str, groups: list) -> str:
    """The .param file of a cell's device sizes, from the records of its netlist."""
    return render("parameters.spice.j2", name=name, groups=groups)


def bias(vcm: float) -> str:
    """The .param file of the design's VCM and the port's levels."""
    step = lsb(Port.full_scale, Port.bits)
    return render("bias.spice.j2", vcm=vcm, vrefp=Port.vrefp, vrefn=Port.vrefn, lsb=step,
                  attenuation=Port.attenuation, pin_lsb=step * Port.attenuation)
