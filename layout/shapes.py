import gdstk

# LAYERS
NWELL = (64, 20)
DIFF = (65, 20)
TAP = (65, 44)
POLY = (66, 20)
LICON = (66, 44)
LI = (67, 20)
MCON = (67, 44)
M1 = (68, 20)
VIA1 = (68, 44)
M2 = (69, 20)
VIA2 = (69, 44)
M3 = (70, 20)
VIA3 = (70, 44)
M4 = (71, 20)
CAPM = (89, 44)
NSDM = (93, 44)
PSDM = (94, 20)
NPC = (95, 20)
LABEL = {M1: (68, 5), M2: (69, 5), M4: (71, 5)}
PIN = {M1: (68, 16), M2: (69, 16), M4: (71, 16)}

LIB = gdstk.Library("angle_range", unit=1e-6, precision=1e-9)
CELL = None


def new_cell(name):
    """the cell that the shape functions draw into"""
    global CELL
    CELL = LIB.new_cell(name)
    return CELL


# SHAPES
def snap(v):
    return round(v / 0.005) * 0.005


def box(layer, x0, y0, x1, y1):
    CELL.add(gdstk.rectangle((snap(min(x0, x1)), snap(min(y0, y1))),
                             (snap(max(x0, x1)), snap(max(y0, y1))),
                             layer=layer[0], datatype=layer[1]))


def square(layer, x, y, size):
    box(layer, x - size / 2, y - size / 2, x + size / 2, y + size / 2)


def label(layer, x, y, text, port=False):
    CELL.add(gdstk.Label(text, (snap(x), snap(y)), layer=LABEL[layer][0], texttype=LABEL[layer][1]))
    if port:
        square(PIN[layer], x, y, 0.2)
