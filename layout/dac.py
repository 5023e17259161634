import os
import sys

kit = os.path.join(os.environ['PDK_ROOT'], 'ihp-sg13g2', 'libs.tech', 'klayout')
sys.path.append(os.path.join(kit, 'python'))
sys.path.append(os.path.join(kit, 'python', 'pycell4klayout-api', 'source', 'python'))

import pya

technology = pya.Technology.create_technology('sg13g2')
technology.load(os.path.join(kit, 'tech', 'sg13g2.lyt'))
import sg13g2_pycell_lib  # registers SG13_dev

output = sys.argv[1] if len(sys.argv) > 1 else 'build/layout/dac.gds'

layout = pya.Layout()
layout.technology_name = 'sg13g2'
layout.dbu = 0.001
top = layout.create_cell('dac')

ACTIV = layout.layer(1, 0)
POLY = layout.layer(5, 0)
CONT = layout.layer(6, 0)
METAL1 = layout.layer(8, 0)
VIA1 = layout.layer(19, 0)
METAL2 = layout.layer(10, 0)
VIA2 = layout.layer(29, 0)
METAL3 = layout.layer(30, 0)
NWELL = layout.layer(31, 0)
PIN = {METAL1: layout.layer(8, 2), METAL2: layout.layer(10, 2), METAL3: layout.layer(30, 2)}


def box(layer, x1, y1, x2, y2):
    top.shapes(layer).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def label(layer, name, x1, y1, x2, y2):
    box(PIN[layer], x1, y1, x2, y2)
    top.shapes(PIN[layer]).insert(pya.DText(name, pya.DTrans((x1 + x2) / 2, (y1 + y2) / 2)))


def place(cell, x, y):
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(x, y)))


def via1(x, y):
    box(VIA1, x - 0.095, y - 0.095, x + 0.095, y + 0.095)
    box(METAL1, x - 0.145, y - 0.145, x + 0.145, y + 0.145)


def via2(x, y):
    box(VIA2, x - 0.095, y - 0.095, x + 0.095, y + 0.095)


def stack(x, y):
    # metal1 up to metal3, with a metal2 landing long enough for its minimum area
    via1(x, y)
    box(METAL2, x - 0.15, y - 0.26, x + 0.15, y + 0.26)
    via2(x, y)


def contacts(x1, x2, y):
    # a row of contacts from x1 to x2 at the pitch of the kit's minimum space
    count = int((x2 - x1 - 0.16) / 0.34 + 1e-6) + 1
    start = (x1 + x2) / 2 - (count - 1) * 0.34 / 2
    for index in range(count):
        x = start + index * 0.34
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)


# devices, one pcell variant each
source_cell = layout.create_cell('pmos', 'SG13_dev', {'w': '6u', 'l': '3u', 'ng': '1'})
switch_cell = layout.create_cell('pmos', 'SG13_dev', {'w': '2u', 'l': '0.13u', 'ng': '1'})
line_cell = layout.create_cell('pmos', 'SG13_dev', {'w': '16u', 'l': '0.13u', 'ng': '4'})

# tile grid
PITCH_X = 5.6
PITCH_Y = 16.8
COLUMNS = 9
ROWS = 5
SOURCE_Y = 3.0
SWITCH_ONE_X = 2.87
SWITCH_ZERO_X = 3.89
ONE_GATE_X = SWITCH_ONE_X + 0.405
ZERO_GATE_X = SWITCH_ZERO_X + 0.405
# a_one and b_zero always feed the same output, as do a_zero and b_one, so those pairs are neighbours
DATA_TRACKS = {'a_one': 0.2, 'b_zero': 0.72, 'b_one': 1.24, 'a_zero': 1.76}
VBP_TRACK = SOURCE_Y + 6.42
SELECT_TRACK_TOP = -1.3
SELECT_TRACK_PITCH = 0.44

# common centroid of both halves on the 7 by 3 core, (0, 0) at its centre;
# each half and the three inner dummies sum to zero in x and in y
half_a = [(0, 0), (1, 1), (-1, -1), (-1, 1), (1, -1), (3, 0), (-3, 0), (2, 1), (-2, -1)]
half_b = [(-3, 1), (-2, 1), (3, 1), (-1, 0), (1, 0), (2, 0), (-3, -1), (0, -1), (3, -1)]
units = {}
for offset, half in ((0, half_a), (9, half_b)):
    for index, (x, y) in enumerate(sorted(half, key=lambda p: (-p[1], p[0]))):
        units[(x + 4, y + 2)] = offset + index


def tile_origin(column, row):
    return column * PITCH_X, row * PITCH_Y


def draw_source(x0, y0, dummy):
    sy = y0 + SOURCE_Y
    place(source_cell, x0, sy)

    # gate contacts above the channel
    box(POLY, x0 + 0.34, sy + 6.0, x0 + 3.34, sy + 6.66)
    contacts(x0 + 0.54, x0 + 3.24, sy + 6.42)
    box(METAL1, x0 + 0.55, sy + 6.29, x0 + 3.29, sy + 6.55)

    # source to the vdd rail
    box(METAL1, x0 + 0.07, sy + 6.0, x0 + 0.23, y0 + 10.1)
    if dummy:
        box(METAL1, x0 + 0.07, sy + 6.29, x0 + 3.61, sy + 6.55)
        box(METAL1, x0 + 3.45, sy + 6.0, x0 + 3.61, sy + 6.55)
    else:
        stack(x0 + 1.92, VBP_TRACK + y0)


def draw_switches(x0, y0, unit):
    place(switch_cell, x0 + SWITCH_ONE_X, y0)
    place(switch_cell, x0 + SWITCH_ZERO_X, y0)

    # gate pads below the channels
    for gate_x in (x0 + ONE_GATE_X, x0 + ZERO_GATE_X):
        box(POLY, gate_x - 0.15, y0 - 0.6, gate_x + 0.15, y0 - 0.18)
        box(CONT, gate_x - 0.08, y0 - 0.5, gate_x + 0.08, y0 - 0.34)
        box(METAL1, gate_x - 0.13, y0 - 0.75, gate_x + 0.13, y0 - 0.29)

    # common node: both inner terminals and the unit's drain
    box(METAL1, x0 + 3.45, y0, x0 + 4.12, y0 + 2.0)
    box(METAL1, x0 + 3.45, y0 + 2.0, x0 + 3.61, y0 + SOURCE_Y)

    one_x = x0 + SWITCH_ONE_X + 0.15
    zero_x = x0 + SWITCH_ZERO_X + 0.66
    if unit is None:
        box(METAL1, x0 + 0.07, y0 - 0.75, x0 + 4.70, y0 - 0.29)
        box(METAL1, x0 + 0.07, y0 - 0.75, x0 + 0.23, y0 + SOURCE_Y)
        box(METAL1, one_x - 0.08, y0 - 0.29, one_x + 0.08, y0)
        box(METAL1, zero_x - 0.08, y0 - 0.29, zero_x + 0.08, y0)
        box(METAL1, x0 + 3.45, y0 - 0.29, x0 + 3.61, y0)
        return

    half = 'a' if unit < 9 else 'b'
    stack(one_x, y0 + DATA_TRACKS[half + '_one'])
    stack(zero_x, y0 + DATA_TRACKS[half + '_zero'])


# tiles, select tracks and row buses
select_tracks = {}
for row in range(ROWS):
    row_units = sorted(u for (c, r), u in units.items() if r == row)
    for rank, unit in enumerate(row_units):
        select_tracks['sel_b%d' % unit] = rank * 2
        select_tracks['sel%d' % unit] = rank * 2 + 1

ARRAY_RIGHT = COLUMNS * PITCH_X
TRUNKS = {'vbp': ARRAY_RIGHT + 0.6, 'a_one': ARRAY_RIGHT + 1.2, 'b_zero': ARRAY_RIGHT + 1.8,
          'b_one': ARRAY_RIGHT + 2.4, 'a_zero': ARRAY_RIGHT + 3.0}
RING_LEFT = -2.2
RING_RIGHT = ARRAY_RIGHT + 4.2
RING_BOTTOM = -15.0
RING_TOP = (ROWS - 1) * PITCH_Y + 12.0
RING_WIDTH = 0.8

for row in range(ROWS):
    for column in range(COLUMNS):
        x0, y0 = tile_origin(column, row)
        unit = units.get((column, row))
        draw_source(x0, y0, unit is None)
        draw_switches(x0, y0, unit)
        if unit is None:
            continue

        # select lines down to their tracks in the channel below the row
        for name, gate_x in (('sel_b%d' % unit, ONE_GATE_X), ('sel%d' % unit, ZERO_GATE_X)):
            track_y = y0 + SELECT_TRACK_TOP - select_tracks[name] * SELECT_TRACK_PITCH
            via1(x0 + gate_x, y0 - 0.52)
            box(METAL2, x0 + gate_x - 0.11, y0 - 0.35, x0 + gate_x + 0.11, track_y - 0.16)
            via2(x0 + gate_x, track_y)
            box(METAL3, RING_LEFT, track_y - 0.11, x0 + gate_x + 0.16, track_y + 0.11)
            label(METAL3, name, RING_LEFT, track_y - 0.11, RING_LEFT + 0.4, track_y + 0.11)

    x0, y0 = tile_origin(0, row)

    # vdd rail with well taps under it
    box(METAL1, RING_LEFT, y0 + 9.85, RING_RIGHT, y0 + 10.35)
    box(ACTIV, RING_LEFT, y0 + 9.95, RING_RIGHT, y0 + 10.25)
    for column in range(COLUMNS + 1):
        contacts(column * PITCH_X - 0.9, column * PITCH_X - 0.2, y0 + 10.1)

    if row in (0, ROWS - 1):
        continue

    # row buses, joined to the trunks on the right
    box(METAL3, 0.0, y0 + VBP_TRACK - 0.15, TRUNKS['vbp'] + 0.15, y0 + VBP_TRACK + 0.15)
    via2(TRUNKS['vbp'], y0 + VBP_TRACK)
    for name, track_y in DATA_TRACKS.items():
        box(METAL3, 0.0, y0 + track_y - 0.11, TRUNKS[name] + 0.15, y0 + track_y + 0.11)
        via2(TRUNKS[name], y0 + track_y)

# line swap switches below the array
LINE_Y = -10.0
LINE_PITCH = 3.2
LINE_X = 2.0
BUS_Y = {'a_one': -2.0, 'b_zero': -2.6, 'b_one': -3.2, 'a_zero': -3.8}
LOWER_Y = {'swap': -11.6, 'swap_b': -12.2, 'outp': -12.8, 'outn': -13.4}
lines = [('a_one', 'swap', 'outn'), ('a_one', 'swap_b', 'outp'), ('a_zero', 'swap', 'outp'),
         ('a_zero', 'swap_b', 'outn'), ('b_one', 'swap', 'outp'), ('b_one', 'swap_b', 'outn'),
         ('b_zero', 'swap', 'outn'), ('b_zero', 'swap_b', 'outp')]

for index, (bus, gate, out) in enumerate(lines):
    x = LINE_X + index * LINE_PITCH
    place(line_cell, x, LINE_Y)

    # outer and middle terminals to the bus above
    for strip in (0.07, 1.09, 2.11):
        box(METAL1, x + strip, LINE_Y + 4.0, x + strip + 0.16, LINE_Y + 4.55)
    box(METAL1, x + 0.07, LINE_Y + 4.25, x + 2.27, LINE_Y + 4.55)
    via1(x + 1.17, LINE_Y + 4.4)
    box(METAL2, x + 1.06, LINE_Y + 4.25, x + 1.28, BUS_Y[bus] + 0.16)
    via2(x + 1.17, BUS_Y[bus])

    # the other two terminals to the output below
    for strip in (0.58, 1.60):
        center = x + strip + 0.08
        via1(center, LINE_Y + 2.0)
        box(METAL1, center - 0.145, LINE_Y + 1.7, center + 0.145, LINE_Y + 2.3)
        box(METAL2, center - 0.11, LINE_Y + 2.3, center + 0.11, LOWER_Y[out] - 0.16)
        via2(center, LOWER_Y[out])

    # gates joined below the channels
    box(POLY, x + 0.34, LINE_Y - 0.6, x + 2.0, LINE_Y - 0.18)
    contacts(x + 0.40, x + 1.94, LINE_Y - 0.4)
    box(METAL1, x + 0.35, LINE_Y - 0.55, x + 1.99, LINE_Y - 0.25)
    via1(x + 1.17, LINE_Y - 0.4)
    box(METAL2, x + 1.06, LINE_Y - 0.25, x + 1.28, LOWER_Y[gate] - 0.16)
    via2(x + 1.17, LOWER_Y[gate])

LINE_RIGHT = LINE_X + len(lines) * LINE_PITCH
for name, y in BUS_Y.items():
    box(METAL3, LINE_X, y - 0.15, TRUNKS[name] + 0.15, y + 0.15)
    via2(TRUNKS[name], y)
for name, y in LOWER_Y.items():
    box(METAL3, RING_LEFT, y - 0.15, LINE_RIGHT, y + 0.15)
    label(METAL3, name, RING_LEFT, y - 0.15, RING_LEFT + 0.4, y + 0.15)

# trunks from the top core row down to the line switches
top_core = tile_origin(0, ROWS - 2)[1]
for name, x in TRUNKS.items():
    bottom = BUS_Y[name] - 0.3 if name in BUS_Y else RING_BOTTOM + 2.0
    box(METAL2, x - 0.15, bottom, x + 0.15, top_core + VBP_TRACK + 0.3)
label(METAL2, 'vbp', TRUNKS['vbp'] - 0.15, RING_BOTTOM + 2.0, TRUNKS['vbp'] + 0.15, RING_BOTTOM + 2.4)

# well tap ring and one well over everything
for x1, y1, x2, y2 in ((RING_LEFT, RING_BOTTOM, RING_RIGHT, RING_BOTTOM + RING_WIDTH),
                       (RING_LEFT, RING_TOP - RING_WIDTH, RING_RIGHT, RING_TOP),
                       (RING_LEFT, RING_BOTTOM, RING_LEFT + RING_WIDTH, RING_TOP),
                       (RING_RIGHT - RING_WIDTH, RING_BOTTOM, RING_RIGHT, RING_TOP)):
    box(ACTIV, x1, y1, x2, y2)
    box(METAL1, x1, y1, x2, y2)
for y in (RING_BOTTOM + RING_WIDTH / 2, RING_TOP - RING_WIDTH / 2):
    contacts(RING_LEFT + 0.3, RING_RIGHT - 0.3, y)
for x in (RING_LEFT + RING_WIDTH / 2, RING_RIGHT - RING_WIDTH / 2):
    for step in range(int((RING_TOP - RING_BOTTOM - 1.4) / 0.5)):
        y = RING_BOTTOM + 0.9 + step * 0.5
        box(CONT, x - 0.08, y - 0.08, x + 0.08, y + 0.08)
box(NWELL, RING_LEFT - 0.4, RING_BOTTOM - 0.4, RING_RIGHT + 0.4, RING_TOP + 0.4)
label(METAL1, 'vdd', RING_LEFT, RING_BOTTOM, RING_LEFT + RING_WIDTH, RING_BOTTOM + RING_WIDTH)

os.makedirs(os.path.dirname(os.path.abspath(output)), exist_ok=True)
layout.write(output)
