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
