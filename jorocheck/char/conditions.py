from __future__ import annotations

from dataclasses import dataclass

from jorocheck.liberty.model import Thresholds
from jorocheck.netlist import subckt_ports

# ngspice's default reltol (1e-3) moves a 20 ps delay by up to 0.3% between step choices. 1e-4 keeps
# the measurement error well under the 5% that G2 allows, at about 1.3 times the run time.
TRAN_OPTIONS = "reltol=1e-4"

# The kit's leakage is tens to hundreds of pW, and ngspice's default abstol (1 pA) is 1.2 pW at 1.2 V,
# so the leakage deck resolves 1e-16 A with gmin at 1e-15 S. Tighter settings (abstol 1e-17 or 1e-18)
# leave the all-inputs-high state of sg13g2_a21oi_1 unconverged after gmin and source stepping, and
# ngspice then prints the last iterate (59 nW there). The runner fails such a run.
LEAKAGE_OPTIONS = "abstol=1e-16 gmin=1e-15 reltol=1e-6"


@dataclass(frozen=True)
class CornerConditions:
    corner: str
    section: str            # cornerMOSlv.lib section, e.g. mos_tt
    vdd: float              # V
    temp: float             # degrees C
    thresholds: Thresholds


@dataclass(frozen=True)
class CellNetlist:
    name: str
    text: str               # the kit's subckt, unchanged

    @property
    def ports(self) -> list[str]:
        return subckt_ports(self.text)

    def instance_ports(self) -> str:
        """Every port on a node of its own name, VSS on ground."""
        return " ".join("0" if p.upper() == "VSS" else p.lower() if p.upper() == "VDD" else p
                        for p in self.ports)
