"""Layout of the core (analog/core.spice): the main OTA, the feedback network and the channel between them.

    $PYTHON_EXE layout/core.py [GDS]     (default build/gds/core.gds)
"""
import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
from feedback import draw_feedback  # noqa: E402
from ota import draw_ota  # noqa: E402
from parts import L, box, label, via_stack, write_gds  # noqa: E402

CHANNEL = 10.0
COLUMN = 0.5


def take_pins(cell):
    """The child's port labels as {name: (metal, x, y)}, removed so that only the top cell names nets."""
    layout = cell.layout()
    pins = {}
    for metal in ("li1", "met1", "met2", "met3", "met4"):
        index = layout.layer(*L[metal + ".label"])
        for shape in cell.shapes(index).each():
            if shape.is_text():
                text = shape.dtext
                pins[text.string] = (metal, text.x, text.y)
        cell.shapes(index).clear()
        cell.shapes(layout.layer(*L[metal + ".pin"])).clear()
    return pins


def hwire(cell, layer, x0, x1, y, width):
    return box(cell, layer, x0, y - width / 2, x1, y + width / 2)


def vwire(cell, layer, x, y0, y1, width):
    return box(cell, layer, x - width / 2, y0, x + width / 2, y1)


def draw_core(layout):
    core = layout.create_cell("core")
    ota = draw_ota(layout)
    feedback = draw_feedback(layout)
    ota_pins, net_pins = take_pins(ota), take_pins(feedback)

    ota_box = ota.dbbox()
    left = ota_box.right
    right = left + CHANNEL
    core.insert(db.DCellInstArray(ota.cell_index(), db.DTrans(0, 0)))
    core.insert(db.DCellInstArray(feedback.cell_index(), db.DTrans(right, 0)))
    net = {name: (metal, x + right, y) for name, (metal, x, y) in net_pins.items()}
    amp = dict(ota_pins)

    # amplifier output and summing node, one met3 column each; the met2 legs leave the cells'
    # stubs at their own heights
    columns = {}
    for name, own, other, x in (("IN", "INN", "IN", left + 2.0), ("VO", "OUT", "VO", left + 4.0)):
        y_amp, y_net = amp[own][2], net[other][2]
        hwire(core, "met2", left - 0.3, x + 0.2, y_amp, 0.3)
        hwire(core, "met2", x - 0.2, right + 0.3, y_net, 0.3)
        via_stack(core, "met2", "met3", x - 0.2, y_amp - 0.15, x + 0.2, y_amp + 0.15)
        via_stack(core, "met2", "met3", x - 0.2, y_net - 0.15, x + 0.2, y_net + 0.15)
        columns[name] = vwire(core, "met3", x, min(y_amp, y_net) - 0.2, max(y_amp, y_net) + 0.2, COLUMN)

    # reference input and bias current, brought into the channel for the ports
    for name, own, x in (("VCMF", "INP", left + 6.0), ("IB", "IB", left + 8.0)):
        y = amp[own][2]
        hwire(core, "met2", left - 0.3, x + 0.2, y, 0.3)
        via_stack(core, "met2", "met3", x - 0.2, y - 0.15, x + 0.2, y + 0.15)
        columns[name] = vwire(core, "met3", x, y - 1.0, y + 1.0, COLUMN)

    # supplies: the rails meet in the channel, VDD through a met1 strap since the cells differ in height
    ota_vdd, net_vdd = amp["VDD"][2], net["VDD"][2]
    box(core, "met1", left - 0.3, 0, right + 0.3, 1.2)
    box(core, "met1", left - 0.3, ota_vdd - 0.7, left + 9.6, ota_vdd + 0.7)
    box(core, "met1", left + 8.6, net_vdd - 0.7, left + 9.6, ota_vdd + 0.7)
    box(core, "met1", left + 8.6, net_vdd - 0.7, right + 0.3, net_vdd + 0.7)

    # PD runs over the feedback network, which is lower than the OTA, to its stub on the far side
    y_pd = amp["PD"][2]
    far = feedback.dbbox().right + right
    x_pd = far + 1.5
    hwire(core, "met3", left - 0.3, x_pd + 0.25, y_pd, COLUMN)
    y_net_pd = net["PD"][2]
    vwire(core, "met3", x_pd, y_net_pd - 0.2, y_pd + 0.25, COLUMN)
    hwire(core, "met2", far - 0.3, x_pd + 0.2, y_net_pd, 0.26)
    via_stack(core, "met2", "met3", x_pd - 0.2, y_net_pd - 0.15, x_pd + 0.2, y_net_pd + 0.15)

    # ports
    label(core, "met1", "VSS", left + CHANNEL / 2, 0.6)
    label(core, "met1", "VDD", left + 9.1, (net_vdd + ota_vdd) / 2)
    for name in ("IN", "VO", "VCMF", "IB"):
        column = columns[name]
        label(core, "met3", name, column.center().x, column.center().y)
    label(core, "met3", "PD", x_pd, (y_net_pd + y_pd) / 2)
    for name in ("VCM", "P1", "P1B", "P2", "P2B", "RANGE", "HOLD"):
        metal, x, y = net[name]
        label(core, metal, name, x, y)
    return core


if __name__ == "__main__":
    write_gds(draw_core, sys.argv[1] if len(sys.argv) > 1 else "build/gds/core.gds")
