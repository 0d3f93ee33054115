"""Drawing and the result of every generator call: layout, netlist and pins."""

import contextlib
import os
import uuid
from dataclasses import dataclass, field

import klayout.db as kdb

from . import tech


class WriteError(ValueError):
    """An output that cannot be written; the message names the path."""


class Drawing:
    """Shapes in integer nanometres, one region a layer, merged on output."""

    def __init__(self, name):
        self.name = name
        self.regions = {}
        self.labels = []

    def box(self, layer, x1, y1, x2, y2):
        if layer not in tech.LAYERS:
            raise KeyError(layer)
        xa, xb = sorted((tech.snap(x1), tech.snap(x2)))
        ya, yb = sorted((tech.snap(y1), tech.snap(y2)))
        if xb <= xa or yb <= ya:
            raise ValueError(f"empty box on {layer}: {x1} {y1} {x2} {y2}")
        self.regions.setdefault(layer, kdb.Region()).insert(kdb.Box(xa, ya, xb, yb))
        return (xa, ya, xb, yb)

    def ring(self, layer, outer, width):
        x1, y1, x2, y2 = outer
        region = kdb.Region(kdb.Box(x1, y1, x2, y2)) - kdb.Region(
            kdb.Box(x1 + width, y1 + width, x2 - width, y2 - width))
        self.regions.setdefault(layer, kdb.Region()).insert(region)

    def label(self, layer, text, box):
        """A port: pin shape and text on the metal's pin and label purposes."""
        x1, y1, x2, y2 = box
        self.box(layer + ".pin", x1, y1, x2, y2)
        self.labels.append((layer, text, (x1 + x2) // 2, (y1 + y2) // 2))

    def bbox(self, layers=None):
        total = kdb.Box()
        for layer, region in self.regions.items():
            if layers is None or layer in layers:
                total += region.bbox()
        return (total.left, total.bottom, total.right, total.top)

    def layer_bbox(self, layer):
        return self.bbox([layer])

    def build(self):
        layout = kdb.Layout()
        layout.dbu = tech.DBU_UM
        top = layout.create_cell(self.name)
        for layer in sorted(self.regions):
            number, datatype = tech.LAYERS[layer]
            index = layout.layer(number, datatype)
            region = self.regions[layer].merged()
            for polygon in sorted(region.each(), key=lambda p: (p.bbox().left, p.bbox().bottom, p.bbox().right, p.bbox().top)):
                top.shapes(index).insert(polygon)
        for layer, text, x, y in self.labels:
            number, datatype = tech.LAYERS[layer + ".label"]
            top.shapes(layout.layer(number, datatype)).insert(kdb.Text(text, kdb.Trans(x, y)))
        return layout, top


@dataclass
class Pin:
    name: str
    layer: str
    box: tuple

    def line(self):
        x1, y1, x2, y2 = (v * tech.DBU_UM for v in self.box)
        return f"{self.name} {self.layer} {x1:.3f} {y1:.3f} {x2:.3f} {y2:.3f}"


@dataclass
class Cell:
    name: str
    layout: kdb.Layout
    top: kdb.Cell
    spice: str
    pins: list = field(default_factory=list)

    @property
    def pin_names(self):
        return [pin.name for pin in self.pins]

    def write(self, gds_path):
        """Write F.gds, F.spice and F.pins beside each other, all three or none.

        Each file goes to a temporary name in the same folder and is moved into place once all three are written.
        An output that cannot be written raises a WriteError, a ValueError naming the path.
        """
        stem, _ = os.path.splitext(gds_path)
        targets = [gds_path, stem + ".spice", stem + ".pins"]
        for target in targets:
            if os.path.isdir(target):
                raise WriteError(f"cannot write {target}: it is a folder")
        folder = os.path.dirname(gds_path) or "."
        token = uuid.uuid4().hex[:8]
        temporary = [os.path.join(folder, f".{os.path.basename(target)}.{token}.tmp") for target in targets]
        writers = [self._write_gds, self._write_spice, self._write_pins]
        try:
            for writer, path, target in zip(writers, temporary, targets):
                writer(path)
            for path, target in zip(temporary, targets):
                os.replace(path, target)
        except (OSError, RuntimeError) as error:
            for path in temporary:
                with contextlib.suppress(OSError):
                    os.remove(path)
            if isinstance(error, OSError) and error.strerror:
                reason = error.strerror
            else:
                reason = str(error).splitlines()[0]
            raise WriteError(f"cannot write {target}: {reason}") from error
        return targets

    def _write_gds(self, path):
        options = kdb.SaveLayoutOptions()
        options.format = "GDS2"
        options.write_context_info = False
        options.gds2_write_timestamps = False
        # the file is opened here first, because klayout reports one it cannot open as a bare RuntimeError
        with open(path, "wb"):
            pass
        self.layout.write(path, options)

    def _write_spice(self, path):
        with open(path, "w") as handle:
            handle.write(self.spice)

    def _write_pins(self, path):
        with open(path, "w") as handle:
            handle.write("".join(pin.line() + "\n" for pin in self.pins))


def finish(drawing, spice, pins):
    layout, top = drawing.build()
    return Cell(drawing.name, layout, top, spice, pins)
