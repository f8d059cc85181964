# -----------------------------------------------------------------------------
# built.py   A drawn cell of the block and its wiring ports
# -----------------------------------------------------------------------------

from dataclasses import dataclass, field

PORT_SPACE = 0.8     # least distance of two ports, centre to centre, in x or in y


@dataclass(frozen=True)
class Port:
    """A metal 2 landing of at least 0.4 um by 0.4 um centred at (x, y), in cell um.

    The block drops a via stack up to metal 4 on it, so the cell draws no
    metal 3 or above within 0.7 um of it.
    """

    net: str
    x: float
    y: float


@dataclass
class Built:
    """A cell with its outline from (0, 0) to (width, height) and its ports."""

    cell: object                   # klayout.db.Cell in the block's layout
    width: float
    height: float
    ports: list = field(default_factory=list)
    top_metal: list = field(default_factory=list)   # metal 4 shapes (x1, y1, x2, y2, net)
    members: tuple = ()            # schematic elements drawn inside
