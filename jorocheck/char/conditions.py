from __future__ import annotations

from dataclasses import dataclass

from jorocheck.liberty.model import Thresholds
from jorocheck.netlist import subckt_ports
from jorocheck.waveform import DriverShape, WaveformError, pwl_text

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
    shape: DriverShape | None = None    # the input edge of every characterisation deck

    def input_edge(self, slew: float, in_edge: str, start: float) -> tuple[str, float]:
        """ngspice PWL pairs of the driver shape from one rail to the other, with slew x derate between
        the slew thresholds, and the time at which the edge ends."""
        if self.shape is None:
            raise WaveformError(f"{self.corner}: no driver shape for the input edge")
        vdd = self.vdd
        points = self.shape.edge(0.0 if in_edge == "rise" else vdd, vdd if in_edge == "rise" else 0.0, start,
                                 slew * self.thresholds.slew_derate_from_library)
        return pwl_text(points), points[-1][0]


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
