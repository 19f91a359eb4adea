from dataclasses import dataclass

import klayout.db as kdb


class OffGrid(ValueError):
    pass


def um(value):
    """Convert micrometres to integer nanometres, rounding to the nearest nm."""
    return int(round(value * 1000))


class Painter:
    def __init__(self, kit, layout, cell):
        self.kit = kit
        self.layout = layout
        self.cell = cell
        self._indexes = {}
        self.deck_devices = []  # element lines that the kit's own LVS deck extracts beyond the schematic

    @classmethod
    def new(cls, kit, name):
        layout = kdb.Layout()
        layout.dbu = kit.dbu_nm / 1000
        return cls(kit, layout, layout.create_cell(name))

    def index(self, name):
        if name not in self._indexes:
            layer, datatype = self.kit.layer(name)
            self._indexes[name] = self.layout.layer(layer, datatype)
        return self._indexes[name]

    def check(self, *coordinates):
        grid = self.kit.grid_nm
        for value in coordinates:
            if not isinstance(value, int) or value % grid:
                raise OffGrid(f"{value!r} nm is not on the {grid} nm grid of {self.kit.name}")

    def rect(self, name, x1, y1, x2, y2, cell=None):
        self.check(x1, y1, x2, y2)
        if x1 >= x2 or y1 >= y2:
            raise ValueError(f"empty {name} rectangle ({x1}, {y1}, {x2}, {y2})")
        (cell or self.cell).shapes(self.index(name)).insert(kdb.Box(x1, y1, x2, y2))

    def polygons(self, name, region, cell=None):
        for polygon in region.each_merged():
            for point in polygon.each_point_hull():
                self.check(point.x, point.y)
            for hole in range(polygon.holes()):
                for point in polygon.each_point_hole(hole):
                    self.check(point.x, point.y)
            (cell or self.cell).shapes(self.index(name)).insert(polygon)

    def label(self, name, text, x, y, cell=None):
        self.check(x, y)
        (cell or self.cell).shapes(self.index(name)).insert(kdb.Text(text, kdb.Trans(x, y)))

    def write(self, path):
        """Write the cell alone, without the PCell variants that were flattened into it."""
        options = kdb.SaveLayoutOptions()
        options.select_cell(self.cell.cell_index())
        self.layout.write(str(path), options)

    def place(self, child, x, y, cell=None):
        self.check(x, y)
        (cell or self.cell).insert(kdb.CellInstArray(child.cell_index(), kdb.Trans(x, y)))


def via_array(painter, name, x1, y1, x2, y2, size, space, cell=None):
    """Fill the box with as many cuts as fit, centred, and return their count."""
    pitch = size + space
    grid = painter.kit.grid_nm
    columns = (x2 - x1 + space) // pitch
    rows = (y2 - y1 + space) // pitch
    if columns < 1 or rows < 1:
        raise ValueError(f"no {name} cut fits in ({x1}, {y1}, {x2}, {y2})")
    used_x = columns * pitch - space
    used_y = rows * pitch - space
    x0 = x1 + ((x2 - x1 - used_x) // 2) // grid * grid
    y0 = y1 + ((y2 - y1 - used_y) // 2) // grid * grid
    for column in range(columns):
        for row in range(rows):
            x = x0 + column * pitch
            y = y0 + row * pitch
            painter.rect(name, x, y, x + size, y + size, cell)
    return columns * rows


@dataclass(frozen=True)
class Box:
    x1: int
    y1: int
    x2: int
    y2: int

    @property
    def width(self):
        return self.x2 - self.x1

    @property
    def height(self):
        return self.y2 - self.y1

    def grow(self, dx, dy=None):
        dy = dx if dy is None else dy
        return Box(self.x1 - dx, self.y1 - dy, self.x2 + dx, self.y2 + dy)

    def union(self, other):
        if other is None:
            return self
        return Box(min(self.x1, other.x1), min(self.y1, other.y1), max(self.x2, other.x2), max(self.y2, other.y2))

    def shift(self, dx, dy):
        return Box(self.x1 + dx, self.y1 + dy, self.x2 + dx, self.y2 + dy)

    def widen(self, minimum, grid=5):
        """Grow the box sideways about its centre until it is at least minimum wide."""
        missing = minimum - self.width
        if missing <= 0:
            return self
        left = missing // 2 // grid * grid
        return Box(self.x1 - left, self.y1, self.x2 + missing - left, self.y2)

    def tuple(self):
        return (self.x1, self.y1, self.x2, self.y2)

    def centre(self, grid=5):
        """The grid point at or just below and left of the centre."""
        return ((self.x1 + self.x2) // 2 // grid * grid, (self.y1 + self.y2) // 2 // grid * grid)


def bounding(boxes):
    boxes = list(boxes)
    result = boxes[0]
    for box in boxes[1:]:
        result = result.union(box)
    return result


def ring_sides(tap, width):
    """The four sides of a ring of width inside the box tap: bottom, top, left and right."""
    return (
        Box(tap.x1, tap.y1, tap.x2, tap.y1 + width),
        Box(tap.x1, tap.y2 - width, tap.x2, tap.y2),
        Box(tap.x1, tap.y1, tap.x1 + width, tap.y2),
        Box(tap.x2 - width, tap.y1, tap.x2, tap.y2),
    )
