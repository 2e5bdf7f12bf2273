"""CML divide-by-2 layout"""

import os
import sys

import pya

OUTPUT = os.environ.get("DIV2_GDS", "build/gds/div2_cml.gds")

# rows and pitches, um
PITCH = 7.5
SLAVE = 4 * PITCH + 3.0
ROW_LATCH = 0.0
ROW_CLOCK = -8.0
ROW_TAIL = -18.0
CLOCK_P_Y = -11.9
CLOCK_N_Y = -13.7
TRACKS = {"out_n": 4.5, "out_p": 5.7, "master_n": 8.1, "master_p": 9.3}
LOAD_Y = 10.5
AVDD_RAIL = (LOAD_Y + 1.53, LOAD_Y + 2.53)
VSS_RAIL = (-19.2, -16.8)

# npn13G2 pins, relative to the emitter centre
COLLECTOR_Y = 1.13
BASE_Y = -1.14
TAIL_COLLECTOR_Y = 1.24
EMITTER_STEP = 1.85

layout = pya.Layout()
layout.dbu = 0.001
layout.technology_name = "sg13g2"
top = layout.create_cell("div2_cml")

LAYERS = {"Metal1": 8, "Via1": 19, "Metal2": 10, "Via2": 29, "Metal3": 30, "Via3": 49,
          "Metal4": 50, "Via4": 66, "Metal5": 67, "TopVia1": 125, "TopMetal1": 126}
STACK = ["Metal1", "Via1", "Metal2", "Via2", "Metal3", "Via3", "Metal4", "Via4", "Metal5", "TopVia1", "TopMetal1"]


def layer(name, purpose=0):
    return layout.layer(LAYERS[name], purpose)


def box(name, x1, y1, x2, y2):
    top.shapes(layer(name)).insert(pya.DBox(min(x1, x2), min(y1, y2), max(x1, x2), max(y1, y2)))


def hwire(name, x1, x2, y, width):
    box(name, x1, y - width / 2, x2, y + width / 2)


def vwire(name, x, y1, y2, width):
    box(name, x - width / 2, y1, x + width / 2, y2)


def label(name, text, x, y):
    top.shapes(layer(name, 25)).insert(pya.DText(text, x, y))


def cuts(lower, x, y, columns=1, rows=1):
    """Cut array between lower and the metal above it, with pads on both metals."""
    cut = STACK[STACK.index(lower) + 1]
    upper = STACK[STACK.index(lower) + 2]
    size, space, pad = {"TopVia1": (0.42, 0.42, 0.1)}.get(cut, (0.19, 0.22, 0.05))
    step = size + space
    width = columns * size + (columns - 1) * space
    height = rows * size + (rows - 1) * space
    for column in range(columns):
        for row in range(rows):
            cx = x - width / 2 + size / 2 + column * step
            cy = y - height / 2 + size / 2 + row * step
            box(cut, cx - size / 2, cy - size / 2, cx + size / 2, cy + size / 2)
    upper_pad = 0.42 if cut == "TopVia1" else pad
    for metal, margin in ((lower, pad), (upper, upper_pad)):
        half_x, half_y = width / 2 + margin, height / 2 + margin
        if metal != "Metal1" and 4 * half_x * half_y < 0.16:
            half_x, half_y = max(half_x, 0.2), max(half_y, 0.2)
        box(metal, x - half_x, y - half_y, x + half_x, y + half_y)


def stack(lower, upper, x, y, columns=1, rows=1):
    for metal in STACK[STACK.index(lower):STACK.index(upper):2]:
        cuts(metal, x, y, columns, rows)


def place(pcell, params, x, y):
    cell = layout.create_cell(pcell, "SG13_dev", params)
    if cell is None:
        sys.exit(f"div2_cml: the kit's PCell {pcell} is missing; set KLAYOUT_PATH to the kit's klayout folder")
    top.insert(pya.DCellInstArray(cell.cell_index(), pya.DTrans(pya.DVector(x, y))))
    return cell


def npn(x, y, emitters=1):
    place("npn13G2", {"Nx": emitters}, x, y)


def rppd(x, y, length, width=0.5):
    place("rppd", {"w": f"{width}u", "l": f"{length}u", "b": 0}, x, y)


def cmim(x, y, side):
    place("cmim", {"w": f"{side}u", "l": f"{side}u"}, x, y)


def collector(x, y, net_y):
    """Via on an npn's collector strip and a Metal2 column up to a Metal3 track."""
    vwire("Metal1", x, y + COLLECTOR_Y, y + COLLECTOR_Y + 0.5, 0.7)
    cuts("Metal1", x, y + COLLECTOR_Y + 0.32, 2, 1)
    vwire("Metal2", x, y + COLLECTOR_Y + 0.2, net_y + 0.25, 0.6)
    cuts("Metal2", x, net_y, 2, 1)


print("div2_cml: placing the latches")

# latches, hold pair outside and track pair inside, both centred on the latch axis
# Every base and collector of a latch lands on one of the four output tracks, so the
# bases leave sideways on Metal1 to a Metal2 column in the gap beside the device.
LATCHES = {
    "master": (0.0, {"hold_p": ("master_n", "master_p", -1), "track_p": ("master_n", "out_n", -1),
                     "track_n": ("master_p", "out_p", 1), "hold_n": ("master_p", "master_n", 1)}),
    "slave": (SLAVE, {"hold_p": ("out_n", "out_p", -1), "track_p": ("out_n", "master_p", -1),
                      "track_n": ("out_p", "master_n", 1), "hold_n": ("out_p", "out_n", 1)}),
}
for latch, (offset, devices) in LATCHES.items():
    for slot, (name, (collector_net, base_net, side)) in enumerate(devices.items()):
        x = offset + slot * PITCH
        npn(x, ROW_LATCH)
        collector(x, ROW_LATCH, TRACKS[collector_net])

        # base out to the gap column
        gap = x + side * PITCH / 2
        hwire("Metal1", x, gap, ROW_LATCH + BASE_Y, 0.3)
        cuts("Metal1", gap, ROW_LATCH + BASE_Y)
        vwire("Metal2", gap, ROW_LATCH + BASE_Y - 0.15, TRACKS[base_net] + 0.25, 0.4)
        cuts("Metal2", gap, TRACKS[base_net])

        # emitter onto the pair's track, hold above the centre and track below
        cuts("Metal2", x, ROW_LATCH + (0.45 if name.startswith("hold") else -0.45), 3, 1)

    left, right = offset + PITCH, offset + 2 * PITCH
    hwire("Metal3", offset - 0.5, offset + 3 * PITCH + 0.5, ROW_LATCH + 0.45, 0.6)
    hwire("Metal3", left - 1.8, right + 0.5, ROW_LATCH - 0.45, 0.6)

    print(f"div2_cml: {latch} clock pair and tail")

    # clock pair under the track pair, collectors dropped from the emitter tracks
    # The drops sit mirrored outside the pair so that both emitter nodes see the same wire.
    clocks = ("clock_p", "clock_n") if latch == "master" else ("clock_n", "clock_p")
    for x, drop, from_y, clock in ((left, left - 1.5, -0.45, clocks[0]), (right, right + 1.5, 0.45, clocks[1])):
        npn(x, ROW_CLOCK)
        cuts("Metal2", drop, ROW_LATCH + from_y, 2, 1)
        vwire("Metal2", drop, ROW_CLOCK + COLLECTOR_Y, ROW_LATCH + from_y, 0.6)
        hwire("Metal1", x, drop + (0.15 if drop > x else -0.15), ROW_CLOCK + COLLECTOR_Y, 0.3)
        cuts("Metal1", drop, ROW_CLOCK + COLLECTOR_Y, 2, 1)
        vwire("Metal1", x, ROW_CLOCK + BASE_Y, ROW_CLOCK + BASE_Y - 0.5, 0.3)
        cuts("Metal1", x, ROW_CLOCK + BASE_Y - 0.32)
        clock_y = CLOCK_P_Y if clock == "clock_p" else CLOCK_N_Y
        vwire("Metal2", x, ROW_CLOCK + BASE_Y - 0.2, clock_y - 0.25, 0.3)
        cuts("Metal2", x, clock_y)
        cuts("Metal2", x, ROW_CLOCK, 2, 2)
    centre = (left + right) / 2
    hwire("Metal3", left - 0.6, right + 0.6, ROW_CLOCK, 1.2)

    # tail, eight emitters centred on the latch axis, 0.8 mA on 1.5 um of Metal2
    origin = centre - 3.5 * EMITTER_STEP
    npn(origin, ROW_TAIL, 8)
    cuts("Metal2", centre, ROW_CLOCK, 3, 2)
    vwire("Metal2", centre, ROW_TAIL + TAIL_COLLECTOR_Y - 0.1, ROW_CLOCK + 0.6, 1.5)
    cuts("Metal1", centre, ROW_TAIL + TAIL_COLLECTOR_Y, 5, 1)
    for emitter in range(8):
        cuts("Metal2", origin + emitter * EMITTER_STEP, ROW_TAIL, 2, 2)

    # loads, the pair side by side on the latch axis
    outputs = ("master_n", "master_p") if latch == "master" else ("out_n", "out_p")
    for x, net in ((centre - 1.5, outputs[0]), (centre + 1.5, outputs[1])):
        rppd(x - 0.5, LOAD_Y, 1.4, 1.0)
        cuts("Metal1", x, LOAD_Y - 0.28, 2, 1)
        vwire("Metal2", x, TRACKS[net] - 0.25, LOAD_Y - 0.18, 0.6)
        cuts("Metal2", x, TRACKS[net], 2, 1)

print("div2_cml: tracks and rails")

# output tracks across both latches
# Each pair's tracks are 0.7 um apart and the pairs 1.9 um, so that the coupling
# between master and slave nodes stays small and alike on both sides.
for net, y in TRACKS.items():
    if net.startswith("master"):
        hwire("Metal3", -PITCH / 2 - 0.3, SLAVE + 2.5 * PITCH + 0.3, y, 0.5)
    else:
        hwire("Metal3", PITCH / 2 - 0.3, SLAVE + 3.5 * PITCH + 0.3, y, 0.5)

# tail bias between the tails
TAIL_BASE = ROW_TAIL + BASE_Y
hwire("Metal1", 3.7, SLAVE + 2 * PITCH, TAIL_BASE, 0.3)

# clock tracks from the first clock pair to the last
CLOCK_ENDS = (PITCH - 0.3, SLAVE + 2 * PITCH + 0.3)
hwire("Metal3", *CLOCK_ENDS, CLOCK_P_Y, 0.5)
hwire("Metal3", *CLOCK_ENDS, CLOCK_N_Y, 0.5)

# supply rails, 2.4 um of Metal3 for vss and 1 um of Metal1 for avdd
hwire("Metal3", -11.0, 89.0, sum(VSS_RAIL) / 2, VSS_RAIL[1] - VSS_RAIL[0])
box("Metal1", 8.0, AVDD_RAIL[0], 66.2, AVDD_RAIL[1])

print("div2_cml: clock coupling")

# coupling caps, 5 x 5 um, mirrored about the axis between the latches
# The caps and the clock bias resistors sit between the latches, so both clock lines run
# the same 41 um and reach master and slave alike.
AXIS = (1.5 * PITCH + SLAVE + 1.5 * PITCH) / 2
CAP_LOW = -10.6
for sign, clock_y, port in ((-1, CLOCK_P_Y, "in_p"), (1, CLOCK_N_Y, "in_n")):
    centre = AXIS + sign * 5.75
    cmim(centre - 2.5, CAP_LOW, 5)
    label("TopMetal1", port, centre, CAP_LOW + 2.5)
    box("Metal5", centre - 0.5, clock_y - 0.3, centre + 0.5, CAP_LOW - 0.6)
    stack("Metal3", "Metal5", centre, clock_y)

# clock bias resistors, 15 um rppd from each clock line, side by side on the axis
BAR_Y = CLOCK_P_Y + 0.28 + 15.28
for x, clock_y in ((AXIS - 1.0, CLOCK_P_Y), (AXIS + 0.5, CLOCK_N_Y)):
    rppd(x, CLOCK_P_Y + 0.28, 15)
    cuts("Metal1", x + 0.25, CLOCK_P_Y)
    if clock_y != CLOCK_P_Y:
        vwire("Metal2", x + 0.25, clock_y, CLOCK_P_Y, 0.3)
    cuts("Metal2", x + 0.25, clock_y)
hwire("Metal1", AXIS - 0.98, AXIS + 0.98, BAR_Y, 0.3)

# clock bias on Metal4 to its divider and cap at the right
stack("Metal1", "Metal4", AXIS, BAR_Y)
hwire("Metal4", AXIS, 66.9, BAR_Y, 0.4)

print("div2_cml: tail reference")

# tail reference, ibias diode beside the master tail
REFERENCE = -5.0
npn(REFERENCE, ROW_TAIL)
cuts("Metal2", REFERENCE, ROW_TAIL, 2, 2)
hwire("Metal1", REFERENCE, -3.5, ROW_TAIL + COLLECTOR_Y, 0.24)
hwire("Metal1", REFERENCE, -3.5, TAIL_BASE, 0.24)
box("Metal1", -3.8, -23.85, -3.5, ROW_TAIL + COLLECTOR_Y + 0.12)
box("Metal1", -3.8, -23.85, -0.02, -23.55)
label("Metal1", "ibias", -3.65, -22.0)

# tail base filter, 4 um rppd and 20 x 20 um cmim
rppd(-0.5, TAIL_BASE - 4.28, 4)
box("Metal1", -0.48, TAIL_BASE - 0.15, 3.9, TAIL_BASE + 0.15)
cmim(2.0, -46.0, 20)

# top plate strap, across the whole plate and 1.5 um over it
# Magic joins TopMetal1 to a cmim plate only over the plate's Vmim array, and the kit wants
# no TopMetal1 edge within 0.6 um of a MIM, so every strap spans its plate's full side.
box("TopMetal1", 1.98, -27.5, 22.02, -22.6)
stack("Metal1", "TopMetal1", 9.0, -23.3)
box("Metal5", 8.5, -23.8, 9.5, -22.8)
box("Metal1", 8.85, -23.45, 9.15, TAIL_BASE + 0.12)
box("Metal5", 14.0, -25.4, 16.0, -17.2)
stack("Metal3", "Metal5", 15.0, -17.9, 3, 2)

print("div2_cml: clock bias")

# clock bias drop resistor, 16 um rppd
DROP_Y = BAR_Y - 16.28
rppd(64.0, DROP_Y, 16)

# clock bias top resistor from the avdd rail, its foot brought up on Metal2
TOP_Y = AVDD_RAIL[0] + 0.5 - 24.28
rppd(65.5, TOP_Y, 24)
cuts("Metal1", 65.75, TOP_Y - 0.28)
vwire("Metal2", 65.75, TOP_Y - 0.4, BAR_Y + 0.15, 0.3)
cuts("Metal1", 64.25, BAR_Y)
hwire("Metal2", 64.1, 67.2, BAR_Y, 0.3)

# clock bias diode, one Vbe under the resistor drop
DIODE = 70.0
npn(DIODE, ROW_TAIL)
cuts("Metal2", DIODE, ROW_TAIL, 2, 2)
box("Metal1", 64.1, DROP_Y - 0.43, 64.4, TAIL_BASE - 0.12)
hwire("Metal1", 64.1, DIODE, TAIL_BASE, 0.24)
hwire("Metal1", 68.4, DIODE, ROW_TAIL + COLLECTOR_Y, 0.24)
box("Metal1", 68.4, TAIL_BASE - 0.12, 68.7, ROW_TAIL + COLLECTOR_Y + 0.12)

# clock bias cap, 20 x 20 um, strapped as the tail base cap
cmim(70.0, -12.0, 20)
box("TopMetal1", 66.2, -12.02, 71.5, 8.02)
box("Metal5", 66.4, BAR_Y - 0.5, 67.4, BAR_Y + 0.5)
stack("Metal2", "TopMetal1", 66.9, BAR_Y)
box("Metal5", 86.0, -18.4, 88.0, -11.4)
stack("Metal3", "Metal5", 87.0, -17.9, 3, 2)

print("div2_cml: substrate ties and ports")

# substrate ties on the vss rail
for x in (-10.0, 27.0, 59.5):
    place("ptap1", {"w": "1u", "l": "1u"}, x - 0.5, -18.5)
    stack("Metal1", "Metal3", x, -18.0)

# ports
label("Metal3", "out_p", 30.0, TRACKS["out_p"])
label("Metal3", "out_n", 30.0, TRACKS["out_n"])
label("Metal1", "avdd", 30.0, sum(AVDD_RAIL) / 2)
label("Metal3", "vss", 27.0, sum(VSS_RAIL) / 2)

os.makedirs(os.path.dirname(OUTPUT) or ".", exist_ok=True)
layout.write(OUTPUT)
box_um = top.dbbox()
print(f"div2_cml: wrote {OUTPUT}, {box_um.width():.1f} x {box_um.height():.1f} um")
