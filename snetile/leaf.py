"""The record that every leaf generator returns beside its klayout.db cell."""

from dataclasses import dataclass, field


@dataclass(frozen=True)
class Pin:
    name: str
    role: str               # col, row, global, node
    layer: str              # a key of tech.LAYERS
    box: tuple              # (x0, y0, x1, y1), nm, in leaf coordinates


@dataclass(frozen=True)
class Device:
    name: str
    kind: str               # nfet or pfet (sky130_fd_pr__nfet_01v8, sky130_fd_pr__pfet_01v8)
    d: str
    g: str
    s: str
    b: str
    w: int                  # nm
    l: int                  # nm
    nf: int = 1             # fingers drawn; w is the total
    drain_area: int = None          # nm2, the drain diffusion this device owns
    drain_perimeter: int = None     # nm, gate edge included (the kit's models take permod = 1)
    source_area: int = None
    source_perimeter: int = None

    def nets(self):
        return (self.d, self.g, self.s, self.b)


@dataclass
class Leaf:
    name: str
    width: int              # x pitch, nm
    height: int             # y pitch, nm
    pins: list
    devices: list
    ports: list             # subcircuit port order
    cell: object = None     # klayout.db.Cell
    notes: dict = field(default_factory=dict)

    def pin(self, name):
        for p in self.pins:
            if p.name == name:
                return p
        raise KeyError(f"leaf {self.name} has no pin {name}")

    def area_um2(self):
        return self.width * self.height * 1e-6
