# ============================================================================
# column.py : column slice adc_slice
# ============================================================================

from dataclasses import dataclass

from blocksizer.cells import cdac, comparator, switches
from blocksizer.cells.cdac import Cdac
from blocksizer.cells.comparator import Comparator
from blocksizer.cells.switches import Switches
from blocksizer.devices import Instance
from blocksizer.netlist import render

NAME    = "adc_slice"
TITLE   = "column slice of DAC, switches and comparator"
PORTS   = (["VIN", "VREFP", "VREFN", "VCM", "RAMP", "CLK", "TRK", "SMP"] + list(switches.INPUTS.values())
           + ["OUTP", "OUTN", "VDD", "VSS"])

# inner nets: top plate, reference plate and bottom plates
TOP       = "top"
REFERENCE = "ref"


@dataclass(frozen=True)
class Slice:
    """The slice's three cells, placed whole."""

    comparator: Comparator
    cdac:       Cdac
    switches:   Switches

    def __post_init__(self):
        if tuple(self.switches.group_units) != tuple(self.cdac.group_units):
            raise ValueError(f"{NAME}: the switches serve the groups {self.switches.group_units}, "
                             f"but the DAC holds {self.cdac.group_units}")

    def groups(self) -> list:
        """The three instances, as (group name, instances)."""
        plates = {net: net.lower() for net in cdac.GROUPS.values()}
        own = {port: port for port in PORTS}
        array = {"TOP": TOP, "REF": REFERENCE, "VSS": "VSS", **plates}
        driven = {port: own.get(port, array.get(port)) for port in switches.PORTS}
        decision = {"INP": TOP, "INN": REFERENCE, "CLK": "CLK", "OUTP": "OUTP", "OUTN": "OUTN",
                    "VDD": "VDD", "VSS": "VSS"}
        return [
            ("DAC array", [Instance.of("CDAC", cdac.NAME, cdac.PORTS, array)]),
            ("switches and drivers", [Instance.of("SW", switches.NAME, switches.PORTS, driven)]),
            ("comparator, top plate on INP", [Instance.of("CMP", comparator.NAME, comparator.PORTS, decision)]),
        ]

    def devices(self) -> list:
        return [device for _, group in self.groups() for device in group]

    def netlist(self) -> str:
        return render("cell.spice.j2", name=NAME, title=TITLE, ports=PORTS, groups=self.groups())
