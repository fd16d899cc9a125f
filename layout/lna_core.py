import os
import sys

import klayout.db as db

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))

import amp  # noqa: E402
import bypass  # noqa: E402
import supply  # noqa: E402
from common import box, label, new_layout, via  # noqa: E402

OUTPUT = os.environ.get("LAYOUT_OUT", "build/gds/lna_core.gds")

# region origins: the bypass strip at the bottom, the amplifier above it, the supply on top
# the amplifier sits right of the strip's rfout end, so its rfout riser clears the strip,
# and the supply sits so that its iref, ccol and vcas pins line up with the amplifier's
BYPASS = db.DVector(0, 0)
AMP = db.DVector(12, 112)
SUPPLY = db.DVector(48.4, 240)

# left-side control runs, clear of the amplifier's left edge
ON_X, LOW_SUPPLY_X, BYPASS_ON_X = 1.5, 4.5, 7.5


def placed(top, region, origin):
    cell, pins = region.draw(top.layout())
    top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(origin)))
    return {net: [(layer, shape.moved(origin)) for layer, shape in shapes] for net, shapes in pins.items()}


def pin(pins, net, index=0):
    return pins[net][index][1]


def port(top, name, layer, area):
    """the port's metal drawn again in the top cell, with its label at the centre"""
    box(top, layer, area.left, area.bottom, area.right, area.top)
    label(top, layer, name, area.center().x, area.center().y)


def run(top, layer, x1, y1, x2, y2, width=1.0):
    """a straight wire between two points on one layer"""
    half = width / 2
    box(top, layer, min(x1, x2) - half, min(y1, y2) - half, max(x1, x2) + half, max(y1, y2) + half)


def main():
    layout = new_layout()
    top = layout.create_cell("lna_core")
    low = placed(top, bypass, BYPASS)
    middle = placed(top, amp, AMP)
    high = placed(top, supply, SUPPLY)
    gap_low = (pin(low, "vss").top + AMP.y) / 2
    gap_high = (pin(middle, "vss", 1).top + SUPPLY.y) / 2

    # rfout, from s_hg down to the strip's end
    shg, strip = pin(middle, "rfout"), pin(low, "rfout")
    box(top, "TopMetal2", shg.left, strip.bottom, shg.right, shg.bottom)
    box(top, "TopMetal2", strip.left, strip.bottom, shg.right, strip.top)

    # base_in, from cin's bottom plate up to the amplifier's pin
    cin, rb = pin(low, "base_in"), pin(middle, "base_in")
    box(top, "Metal5", rb.left + 2, cin.bottom, cin.right, rb.bottom - 1)
    via(top, "Metal5", "TopMetal2", rb.center().x + 1, rb.bottom - 3, 4, 4)
    box(top, "TopMetal2", rb.left, rb.bottom - 5, rb.right, rb.bottom)

    # vss between the strip and the amplifier
    strip_vss, amp_vss = pin(low, "vss"), pin(middle, "vss")
    left, right = strip_vss.left + 7, strip_vss.right - 4
    box(top, "Metal2", left, strip_vss.bottom, right, gap_low + 1)
    box(top, "Metal4", left, gap_low - 1, right, amp_vss.bottom + 1)
    for x in range(int(left) + 4, int(right) - 2, 10):
        via(top, "Metal2", "Metal4", x, gap_low, 4, 2)

    # vss between the amplifier and the supply
    supply_vss, amp_top_vss = pin(high, "vss", 1), pin(middle, "vss", 1)
    box(top, "Metal4", supply_vss.left, amp_top_vss.top - 1, supply_vss.right, gap_high + 1)
    box(top, "Metal5", supply_vss.left, gap_high - 1, supply_vss.right, supply_vss.top)
    via(top, "Metal4", "Metal5", supply_vss.center().x, gap_high, 8, 2)

    # iref, ccol and vcas, supply to amplifier, jogging in the gap on metal3
    jogs = {"iref": gap_high - 6, "ccol": gap_high + 2, "vcas": gap_high}
    for net, y in jogs.items():
        upper, lower = pin(high, net, 1 if net == "iref" else 0), pin(middle, net)
        x_upper, x_lower = upper.center().x, lower.center().x
        if net != "iref":
            via(top, "Metal2", "Metal3", x_upper, upper.bottom - 1.5, 2, 2)
            box(top, "Metal2", x_upper - 1, upper.bottom - 2.5, x_upper + 1, upper.bottom)
        run(top, "Metal3", x_upper, upper.bottom, x_upper, y)
        run(top, "Metal3", x_upper, y, x_lower, y)
        run(top, "Metal3", x_lower, y, x_lower, lower.top)

    # on: supply driver to s_hg's gate resistor, and down the left side to s_in's
    on_supply, on_amp, on_strip = pin(high, "on"), pin(middle, "on"), pin(low, "on")
    on_y = gap_high + 6
    box(top, "Metal2", on_supply.left, on_y - 1, on_supply.right, on_supply.bottom)
    via(top, "Metal2", "Metal4", on_supply.center().x, on_y, 2, 2)
    run(top, "Metal4", ON_X, on_y, on_amp.center().x, on_y)
    via(top, "Metal3", "Metal4", on_amp.center().x, on_y, 2, 2)
    run(top, "Metal3", on_amp.center().x, on_amp.top, on_amp.center().x, on_y)
    run(top, "Metal4", ON_X, on_y, ON_X, on_strip.top + 1.5)
    via(top, "Metal3", "Metal4", ON_X, on_strip.top + 1.5, 2, 2)
    run(top, "Metal3", ON_X, on_strip.top + 1.5, on_strip.center().x, on_strip.top + 1.5)
    via(top, "Metal2", "Metal3", on_strip.center().x, on_strip.top + 1.5, 2, 2)
    box(top, "Metal2", on_strip.left, on_strip.bottom, on_strip.right, on_strip.top + 2.5)

    # vdd_lv: supply's lower pin down the left side to the strip's inverters
    lv_supply, lv_strip = pin(high, "vdd_lv", 1), pin(low, "vdd_lv")
    lv_y = gap_high - 6
    lv_low_y = lv_strip.top + 4
    run(top, "Metal3", lv_supply.center().x, lv_supply.bottom, lv_supply.center().x, lv_y, 2)
    run(top, "Metal3", LOW_SUPPLY_X, lv_y, lv_supply.center().x, lv_y, 2)
    via(top, "Metal3", "Metal4", LOW_SUPPLY_X, lv_y, 2, 2)
    run(top, "Metal4", LOW_SUPPLY_X, lv_y, LOW_SUPPLY_X, lv_low_y)
    via(top, "Metal3", "Metal4", LOW_SUPPLY_X, lv_low_y, 2, 2)
    run(top, "Metal3", LOW_SUPPLY_X, lv_low_y, lv_strip.center().x, lv_low_y)
    via(top, "Metal2", "Metal3", lv_strip.center().x, lv_low_y, 2, 2)
    box(top, "Metal2", lv_strip.left, lv_strip.bottom, lv_strip.right, lv_low_y + 1)

    # byp_on: from the strip's inverters up the left side to the top edge
    byp, supply_top = pin(low, "byp_on"), pin(high, "vdd")
    byp_y = lv_low_y + 2.5
    box(top, "Metal2", byp.left, byp.bottom, byp.right, byp_y + 1)
    via(top, "Metal2", "Metal4", byp.center().x, byp_y, 2, 2)
    run(top, "Metal4", BYPASS_ON_X, byp_y, byp.center().x, byp_y)
    via(top, "Metal4", "Metal5", BYPASS_ON_X, byp_y, 2, 2)
    run(top, "Metal5", BYPASS_ON_X, byp_y, BYPASS_ON_X, supply_top.top - 2)

    # vdd to the cascode gate and tank clamp, down through the gap on metal5
    feed, cascode = pin(high, "vdd_out"), pin(middle, "vdd")
    box(top, "Metal5", cascode.left, cascode.bottom, cascode.right, feed.top)

    # ports
    port(top, "rfin", "TopMetal2", pin(low, "rfin"))
    port(top, "rfout", "TopMetal2", strip)
    for net in ("base_in", "base", "emit", "tank"):
        port(top, net, "TopMetal2", pin(middle, net))
    for net, layer in (("vdd", "TopMetal2"), ("vss", "Metal5"), ("vdd_lv", "Metal3"), ("core_on", "Metal3"),
                       ("iref", "Metal3"), ("pd", "Metal4")):
        port(top, net, layer, pin(high, net))
    port(top, "byp_on", "Metal5", db.DBox(BYPASS_ON_X - 1, supply_top.top - 4, BYPASS_ON_X + 1, supply_top.top))

    # probed inner nets: the tap for the modes bench, q1's collector for vce_hg, the enables for enable_trip
    for region, origin in ((amp, AMP), (supply, SUPPLY)):
        for net, layer, point in region.PROBES:
            label(top, layer, net, point.x + origin.x, point.y + origin.y)

    layout.write(OUTPUT)


main()
