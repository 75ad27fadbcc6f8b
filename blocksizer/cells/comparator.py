# ============================================================================
# comparator.py : strong-arm comparator cell adc_comparator
# ============================================================================

from dataclasses import dataclass, fields

from blocksizer.devices import Mos, Size, check_length, nmos, pmos
from blocksizer.kit import RULES
from blocksizer.layout.canvas import Canvas
from blocksizer.layout.rows import Row, Tub, draw_stack
from blocksizer.netlist import render

NAME    = "adc_comparator"
TITLE   = "strong-arm comparator, SR latch and buffers"
PORTS   = ["INP", "INN", "CLK", "OUTP", "OUTN", "VDD", "VSS"]

# devices whose sizes the design file holds
SIZED   = ("input_pair", "integrator", "tail", "latch_n", "latch_p")


@dataclass(frozen=True)
class Comparator:
    """Sizes of the strong-arm comparator, its SR latch and buffers.

    The sized devices come from the design file, the rest are drawn at
    the sizes below.
    """

    input_pair:     Size
    integrator:     Size
    tail:           Size
    latch_n:        Size
    latch_p:        Size
    reset:          Size = Size(1.0, 0.13, 1)
    buffer_n:       Size = Size(0.5, 0.13, 1)
    buffer_p:       Size = Size(1.0, 0.13, 1)
    sr_n:           Size = Size(0.5, 0.13, 1)
    sr_p:           Size = Size(1.0, 0.13, 1)
    output_n:       Size = Size(0.5, 0.13, 1)
    output_p:       Size = Size(1.0, 0.13, 1)
    clock_n:        Size = Size(1.0, 0.13, 1)
    clock_p:        Size = Size(2.0, 0.13, 1)
    dummy_n:        Size = Size(3.0, 0.13, 1)
    dummy_p:        Size = Size(1.0, 0.13, 1)
    ptap_ring:      float = RULES.ptap_width
    ntap_ring:      float = RULES.ntap_width

    def __post_init__(self):
        for item in fields(self):
            value = getattr(self, item.name)
            if isinstance(value, Size):
                continue
            check_length(NAME, item.name, value)
        if self.ptap_ring < RULES.ptap_width - 1e-9 or self.ntap_ring < RULES.ntap_width - 1e-9:
            raise ValueError(f"{NAME}: ring widths must be at least ptap {RULES.ptap_width} um and "
                             f"ntap {RULES.ntap_width} um, not {self.ptap_ring} and {self.ntap_ring}")
        self.devices()

    # ------------------------------------------------------------- devices ---

    def devices(self) -> list:
        return [device for _, group in self.groups() for device in group]

    def groups(self) -> list:
        """Every transistor with its terminals, as (group name, devices)."""

        # The tail and the clock inverters are drawn as two mirrored halves,
        # so that no device lies on the axis and the clock nets mirror themselves.
        def half(size):
            return Size(round(size.width / 2, 4), size.length, size.fingers)

        return [
            ("clock buffer, each inverter in two halves", [
            nmos("MCN1A", "clkb", "CLK", "VSS", half(self.clock_n)),
            nmos("MCN1B", "clkb", "CLK", "VSS", half(self.clock_n)),
            pmos("MCP1A", "clkb", "CLK", "VDD", half(self.clock_p)),
            pmos("MCP1B", "clkb", "CLK", "VDD", half(self.clock_p)),
            nmos("MCN2A", "clki", "clkb", "VSS", half(self.clock_n)),
            nmos("MCN2B", "clki", "clkb", "VSS", half(self.clock_n)),
            pmos("MCP2A", "clki", "clkb", "VDD", half(self.clock_p)),
            pmos("MCP2B", "clki", "clkb", "VDD", half(self.clock_p))]),
            ("strong-arm latch", [
            nmos("MT1", "tail", "clki", "VSS", half(self.tail)),
            nmos("MT2", "tail", "clki", "VSS", half(self.tail)),
            nmos("MI1", "p1", "INP", "tail", self.input_pair),
            nmos("MI2", "p2", "INN", "tail", self.input_pair),
            nmos("ML1", "x1", "x2", "p1", self.latch_n),
            nmos("ML2", "x2", "x1", "p2", self.latch_n),
            nmos("MC1", "VSS", "p1", "VSS", self.integrator),
            nmos("MC2", "VSS", "p2", "VSS", self.integrator),
            pmos("ML3", "x1", "x2", "VDD", self.latch_p),
            pmos("ML4", "x2", "x1", "VDD", self.latch_p),
            pmos("MR1", "x1", "clki", "VDD", self.reset),
            pmos("MR2", "x2", "clki", "VDD", self.reset),
            pmos("MR3", "p1", "clki", "VDD", self.reset),
            pmos("MR4", "p2", "clki", "VDD", self.reset)]),
            # Equal inverters isolate x1 and x2 from the SR latch, whose input
            # load depends on its state and would favour the last decision.
            ("latch output buffers", [
            nmos("MXN1", "y1", "x1", "VSS", self.buffer_n),
            pmos("MXP1", "y1", "x1", "VDD", self.buffer_p),
            nmos("MXN2", "y2", "x2", "VSS", self.buffer_n),
            pmos("MXP2", "y2", "x2", "VDD", self.buffer_p)]),
            ("SR latch of two NOR gates", [
            nmos("MSN1", "q1", "y2", "VSS", self.sr_n),
            nmos("MSN2", "q1", "q2", "VSS", self.sr_n),
            pmos("MSP1", "s1", "y2", "VDD", self.sr_p),
            pmos("MSP2", "q1", "q2", "s1", self.sr_p),
            nmos("MSN3", "q2", "y1", "VSS", self.sr_n),
            nmos("MSN4", "q2", "q1", "VSS", self.sr_n),
            pmos("MSP3", "s2", "y1", "VDD", self.sr_p),
            pmos("MSP4", "q2", "q1", "s2", self.sr_p)]),
            ("output inverters", [
            nmos("MON1", "OUTP", "q2", "VSS", self.output_n),
            pmos("MOP1", "OUTP", "q2", "VDD", self.output_p),
            nmos("MON2", "OUTN", "q1", "VSS", self.output_n),
            pmos("MOP2", "OUTN", "q1", "VDD", self.output_p)]),
            ("dummies at the ends of the latch rows", [
            nmos("MDN1", "VSS", "VSS", "VSS", self.dummy_n),
            nmos("MDN2", "VSS", "VSS", "VSS", self.dummy_n),
            pmos("MDP1", "VDD", "VDD", "VDD", self.dummy_p),
            pmos("MDP2", "VDD", "VDD", "VDD", self.dummy_p)]),
        ]

    def device(self, name: str) -> Mos:
        return next(device for device in self.devices() if device.name == name)

    # ------------------------------------------------------------- netlist ---

    def netlist(self) -> str:
        return render("cell.spice.j2", name=NAME, title=TITLE, ports=PORTS, groups=self.groups())

    # -------------------------------------------------------------- layout ---

    def tubs(self) -> list:
        """Clock buffer at the bottom, the strong-arm core in the middle, logic on top, all mirrored."""

        def row(names: str, facing: int, pairs: int) -> Row:
            return Row([self.device(name) for name in names.split()], facing, pairs=pairs)

        return [
            Tub([row("MCP1A MCP2A MCP2B MCP1B", +1, 2)], "VDD", self.ntap_ring),
            Tub([row("MC1 MCN1A MCN2A MCN2B MCN1B MC2", -1, 3),
                 row("MDN1 ML1 MI1 MT1 MT2 MI2 ML2 MDN2", +1, 4)], "VSS", self.ptap_ring),
            Tub([row("MDP1 MR3 MR1 ML3 ML4 MR2 MR4 MDP2", -1, 4),
                 row("MXP1 MSP3 MSP4 MOP1 MOP2 MSP2 MSP1 MXP2", +1, 4)], "VDD", self.ntap_ring),
            Tub([row("MXN1 MSN3 MSN4 MON1 MON2 MSN2 MSN1 MXN2", -1, 4)], "VSS", self.ptap_ring),
        ]

    def layout(self) -> Canvas:
        canvas = Canvas(NAME)
        stack = draw_stack(canvas, self.tubs(), set(PORTS))
        for ring in stack.rings:
            x1, y1, x2, y2 = ring.pieces[0]
            if ring.supply not in canvas.ports:
                canvas.label(ring.supply, "Metal1", x1 + 0.1, y1 + 0.1, x2 - 0.1, y2 - 0.1)
        missing = [port for port in PORTS if port not in canvas.ports]
        if missing:
            raise ValueError(f"{NAME}: ports {missing} have no label")
        canvas.stack = stack
        return canvas
