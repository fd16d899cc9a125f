import klayout.db as db

from common import box, device, via

WIDTH = 194.0
HEIGHT = 104.0
PITCH = 0.51

GATE_RESISTOR = 40
CIN_SIDE = 45
PORT_BLEED = 28


def place(cell, pcell, parameters, trans):
    return device(cell, pcell, parameters, trans.disp.x, trans.disp.y, trans.angle, trans.is_mirror())


def shape(cell, name, trans, x1, y1, x2, y2):
    area = trans * db.DBox(x1, y1, x2, y2)
    return box(cell, name, area.left, area.bottom, area.right, area.top)


def via_at(cell, trans, bottom, top, x, y, columns=2, rows=2):
    point = trans * db.DPoint(x, y)
    via(cell, bottom, top, point.x, point.y, columns, rows)


def resistor(cell, trans, width, length):
    place(cell, "rppd", {"w": f"{width}u", "l": f"{length}u"}, trans)


def strap(cell, bar):
    box(cell, "Metal2", bar.left, bar.bottom, bar.right, bar.top)
    count = int((max(bar.width(), bar.height()) - 0.5) / 0.41) + 1
    across = 2 if min(bar.width(), bar.height()) >= 0.62 else 1
    centre = bar.center()
    if bar.width() >= bar.height():
        via(cell, "Metal1", "Metal2", centre.x, centre.y, count, across)
    else:
        via(cell, "Metal1", "Metal2", centre.x, centre.y, across, count)


def switch(cell, trans, width, fingers, bar):
    """odd stripes combed to the port bar above, even stripes to the outer bar below"""
    finger = width / fingers
    place(cell, "nmos", {"model": "sg13_lv_nmos", "w": f"{width}u", "l": "0.13u", "ng": fingers}, trans)

    # gate bar and contact past the last finger
    end = PITCH * fingers + 0.8
    shape(cell, "GatPoly", trans, 0.34, finger + 0.18, end, finger + 0.48)
    shape(cell, "Cont", trans, end - 0.23, finger + 0.25, end - 0.07, finger + 0.41)
    gate = shape(cell, "Metal1", trans, end - 0.3, finger + 0.18, end, finger + 0.48)

    # source and drain combs
    for i in range(1, fingers, 2):
        shape(cell, "Metal1", trans, 0.07 + PITCH * i, finger, 0.23 + PITCH * i, finger + 0.6)
    for i in range(0, fingers + 1, 2):
        shape(cell, "Metal1", trans, 0.07 + PITCH * i, -0.6, 0.23 + PITCH * i, 0)
    port = shape(cell, "Metal1", trans, 0.07 + PITCH, finger + 0.6, 0.23 + PITCH * (fingers - 1), finger + 0.6 + bar)
    outer = shape(cell, "Metal1", trans, 0.07, -0.6 - bar, 0.23 + PITCH * fingers, -0.6)
    return port, outer, gate


def port_end(cell, flip):
    """series and shunt switch, pad shunt resistor and bleed of the rfin end; flip mirrors them onto the rfout end"""
    port, outer, series_gate = switch(cell, flip * db.DTrans(3, True, db.DVector(14.6, 46.0)), 80, 10, 1.5)
    strap(cell, port)
    strap(cell, outer)

    # port bus and pin
    shape(cell, "Metal1", flip, 4.5, 45.42, 6.0, 49.58)
    shape(cell, "Metal2", flip, 4.5, 45.42, 6.0, 49.58)
    via_at(cell, flip, "Metal2", "TopMetal2", 5.25, 47.5)
    pin = shape(cell, "TopMetal2", flip, 0, 46.5, 6.25, 48.5)

    # port bleed
    resistor(cell, flip * db.DTrans(db.DVector(2.0, 11.0)), 0.5, PORT_BLEED)
    shape(cell, "Metal1", flip, 2.02, 11.13 + PORT_BLEED, 2.48, 41.8)
    shape(cell, "Metal1", flip, 2.02, 41.3, 4.5, 41.8)
    shape(cell, "Metal1", flip, 2.02, 1.0, 2.48, 10.87)

    # substrate strap at the strip end
    shape(cell, "Metal1", flip, 0, 0, 1.2, HEIGHT)
    for y in (43.0, 58.0):
        place(cell, "ptap1", {"w": "1u", "l": "1u"}, flip * db.DTrans(db.DVector(0.1, y)))
    shape(cell, "Metal2", flip, 0, 34.7, 24.0, 35.6)
    via_at(cell, flip, "Metal1", "Metal2", 0.6, 35.15)

    # shunt switch
    _, _, shunt_gate = switch(cell, flip * db.DTrans(db.DVector(18.5, 36.0)), 4, 2, 0.5)
    shape(cell, "Metal1", flip, 19.01, 38.6, 19.31, 43.6)
    via_at(cell, flip, "Metal1", "Metal2", 19.16, 42.6, 1, 2)
    via_at(cell, flip, "Metal1", "Metal2", 19.16, 35.15, 2, 1)
    place(cell, "ptap1", {"w": "1u", "l": "1u"}, flip * db.DTrans(db.DVector(16.6, 34.65)))
    via_at(cell, flip, "Metal1", "Metal2", 17.1, 35.15, 1, 1)

    # pad shunt resistor
    resistor(cell, flip * db.DTrans(db.DVector(21.5, 35.5)), 2, 3.2)
    shape(cell, "Metal1", flip, 22.2, 38.83, 22.8, 43.6)
    via_at(cell, flip, "Metal1", "Metal2", 22.5, 42.6, 1, 2)
    via_at(cell, flip, "Metal1", "Metal2", 22.5, 35.22, 2, 1)

    shape(cell, "Metal2", flip, 15.2, 41.6, 24.0, 43.6)
    return pin, series_gate, shunt_gate


def draw(layout):
    cell = layout.create_cell("lna_core_bypass")
    rfin, gate_s1, gate_s3 = port_end(cell, db.DTrans())
    rfout, gate_s2, gate_s4 = port_end(cell, db.DTrans(db.DVector(WIDTH, 0)) * db.DTrans.M90)

    # input switch on the rfin bus
    port, outer, gate_in = switch(cell, db.DTrans(1, False, db.DVector(11.6, 49.0)), 200, 40, 1.5)
    strap(cell, port)
    strap(cell, outer)

    # input coupling capacitor
    place(cell, "cmim", {"w": f"{CIN_SIDE}u", "l": f"{CIN_SIDE}u"}, db.DTrans(db.DVector(16.1, 48.0)))
    via(cell, "Metal2", "TopMetal1", 12.95, 59.35)
    box(cell, "TopMetal1", 12.0, 58.5, 17.2, 60.2)
    base_in = box(cell, "Metal5", 20.0, 100.0, 30.0, HEIGHT)
    box(cell, "Metal5", 20.0, 48.0 + CIN_SIDE, 30.0, 100.0)

    # input gate resistor
    resistor(cell, db.DTrans(db.DVector(6.02, 71.6)), 0.5, 19)
    box(cell, "Metal1", gate_in.left, gate_in.bottom, gate_in.right, 71.47)
    via(cell, "Metal1", "Metal2", 6.27, 91.08)
    box(cell, "Metal2", 5.97, 90.73, 6.57, HEIGHT)
    on = box(cell, "Metal2", 5.27, HEIGHT - 2, 7.27, HEIGHT)

    # input bleed
    resistor(cell, db.DTrans(db.DVector(12.72, 70.6)), 0.5, 29)
    box(cell, "Metal1", 12.74, outer.top, 13.2, 70.47)
    box(cell, "Metal1", 0, 99.73, 13.2, 100.23)

    # series pad resistor, mirrored in pairs so that facing heads share a net
    for y, mirror in [(39.8, False), (42.0, True), (43.22, False), (45.42, True)]:
        resistor(cell, db.DTrans(0, mirror, db.DVector(46.0, y)), 20, 0.5)
    for y1, y2 in [(39.37, 39.67), (42.13, 43.09), (45.55, 45.85)]:
        strap(cell, box(cell, "Metal1", 46.02, y1, 65.98, y2))
        box(cell, "Metal2", 44.5, y1, 65.98, y2)
    for y1, y2 in [(40.43, 41.37), (43.85, 44.79)]:
        strap(cell, box(cell, "Metal1", 46.02, y1, 65.98, y2))
        box(cell, "Metal2", 46.02, y1, 67.5, y2)
    box(cell, "Metal2", 44.5, 39.37, 45.5, 45.85)
    box(cell, "Metal2", 66.5, 39.37, 67.5, 45.85)
    box(cell, "Metal2", 24.0, 41.6, 45.5, 43.6)

    # coupling capacitor, guard ring on the bottom rail
    place(cell, "rfcmim", {"w": "75u", "l": "75u", "wfeed": "3u"}, db.DTrans(db.DVector(88.1, 5.63)))
    via(cell, "Metal2", "TopMetal1", 67.0, 43.13)
    box(cell, "TopMetal1", 66.18, 41.63, 83.0, 44.63)
    via(cell, "Metal2", "Metal5", 166.2, 43.13)
    box(cell, "Metal2", 165.85, 41.6, WIDTH - 24.0, 43.6)

    # gate resistors at the rfin end
    drive_s1 = 6.8 + GATE_RESISTOR + 0.48
    resistor(cell, db.DTrans(3, False, db.DVector(6.8, 12.5)), 0.5, GATE_RESISTOR)
    box(cell, "Metal1", gate_s1.left, 12.02, gate_s1.right, gate_s1.top)
    box(cell, "Metal1", gate_s1.left, 12.02, 6.67, 12.48)
    drive_s3 = 20.45 + GATE_RESISTOR + 0.48
    resistor(cell, db.DTrans(3, False, db.DVector(20.45, 15.5)), 0.5, GATE_RESISTOR)
    box(cell, "Metal1", gate_s3.left, 15.02, gate_s3.right, gate_s3.top)

    # gate resistors at the rfout end, the s2 gate hopping over its switch on metal3
    drive_top = 50.6 + GATE_RESISTOR + 0.48
    x_s2 = gate_s2.center().x
    x_s4 = gate_s4.center().x
    resistor(cell, db.DTrans(db.DVector(x_s2 - 0.25, 50.6)), 0.5, GATE_RESISTOR)
    box(cell, "Metal1", gate_s2.left, 39.6, gate_s2.right, gate_s2.top)
    via(cell, "Metal1", "Metal3", x_s2, 39.6)
    box(cell, "Metal3", x_s2 - 0.25, 39.3, x_s2 + 0.25, 50.4)
    via(cell, "Metal1", "Metal3", x_s2, 50.1)
    resistor(cell, db.DTrans(db.DVector(x_s4 - 0.25, 50.6)), 0.5, GATE_RESISTOR)
    box(cell, "Metal1", gate_s4.left, gate_s4.bottom, gate_s4.right, 50.47)

    # switch drivers, nmos sources on the guard ring
    for x in (85.0, 88.0):
        place(cell, "nmos", {"model": "sg13_lv_nmos", "w": "1u", "l": "0.13u", "ng": 1}, db.DTrans(db.DVector(x, 87.2)))
        place(cell, "pmos", {"model": "sg13_lv_pmos", "w": "2u", "l": "0.13u", "ng": 1}, db.DTrans(db.DVector(x, 91.0)))
        box(cell, "GatPoly", x + 0.34, 88.38, x + 0.47, 90.82)
        box(cell, "GatPoly", x - 0.5, 89.45, x + 0.47, 89.75)
        box(cell, "Cont", x - 0.43, 89.52, x - 0.27, 89.68)
        box(cell, "Metal1", x - 0.5, 89.45, x - 0.2, 89.75)
        box(cell, "Metal1", x + 0.58, 88.2, x + 0.74, 91.0)
        box(cell, "Metal1", x + 0.07, 86.0, x + 0.23, 87.2)
        box(cell, "Metal1", x + 0.07, 93.0, x + 0.23, 93.9)
    place(cell, "ptap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(92.5, 86.9)))
    box(cell, "Metal1", 92.58, 86.0, 93.42, 87.5)
    place(cell, "ntap1", {"w": "1u", "l": "1u"}, db.DTrans(db.DVector(90.0, 91.5)))
    box(cell, "NWell", 84.69, 90.69, 91.24, 93.31)
    box(cell, "Metal1", 90.08, 92.47, 90.92, 94.4)
    box(cell, "Metal1", 84.8, 93.9, 91.2, 94.4)

    # driver input and supply
    via(cell, "Metal1", "Metal2", 84.65, 89.6, 1, 1)
    box(cell, "Metal2", 84.35, 89.3, 84.95, HEIGHT)
    byp_on = box(cell, "Metal2", 83.65, HEIGHT - 2, 85.65, HEIGHT)
    via(cell, "Metal1", "Metal2", 91.0, 94.15, 2, 1)
    box(cell, "Metal2", 90.5, 93.9, 91.5, HEIGHT)
    vdd_lv = box(cell, "Metal2", 90.0, HEIGHT - 2, 92.0, HEIGHT)

    # drive_shunt on metal4
    box(cell, "Metal1", 85.58, 89.45, 87.8, 89.75)
    via(cell, "Metal1", "Metal4", 86.65, 89.6)
    box(cell, "Metal4", 86.4, 89.3, 86.9, 98.7)
    box(cell, "Metal4", 75.3, 98.2, x_s4 + 0.25, 98.7)
    box(cell, "Metal4", 75.3, 15.0, 75.8, 98.7)
    box(cell, "Metal4", drive_s3 - 0.3, 15.0, 75.8, 15.5)
    via(cell, "Metal1", "Metal4", drive_s3, 15.25)
    box(cell, "Metal4", x_s4 - 0.25, drive_top - 0.3, x_s4 + 0.25, 98.7)
    via(cell, "Metal1", "Metal4", x_s4, drive_top)

    # drive_series on metal3
    box(cell, "Metal1", 88.58, 89.29, 89.65, 89.91)
    via(cell, "Metal1", "Metal3", 89.3, 89.6)
    box(cell, "Metal3", 89.05, 89.3, 89.55, 97.5)
    box(cell, "Metal3", 76.3, 97.0, x_s2 + 0.25, 97.5)
    box(cell, "Metal3", 76.3, 12.0, 76.8, 97.5)
    box(cell, "Metal3", drive_s1 - 0.3, 12.0, 76.8, 12.5)
    via(cell, "Metal1", "Metal3", drive_s1, 12.25)
    box(cell, "Metal3", x_s2 - 0.25, drive_top - 0.3, x_s2 + 0.25, 97.5)
    via(cell, "Metal1", "Metal3", x_s2, drive_top)

    # vss rails, the bottom one shared with the guard ring
    bottom = box(cell, "Metal1", 0, 0, WIDTH, 2.03)
    top = box(cell, "Metal1", 93.0, 101.6, WIDTH, HEIGHT)
    strap(cell, top)
    for x in (100.0, 130.0, 160.0):
        box(cell, "Metal1", x, 86.0, x + 1.0, 101.6)

    pins = {
        "rfin": [("TopMetal2", rfin)],
        "rfout": [("TopMetal2", rfout)],
        "base_in": [("Metal5", base_in)],
        "on": [("Metal2", on)],
        "byp_on": [("Metal2", byp_on)],
        "vdd_lv": [("Metal2", vdd_lv)],
        "vss": [("Metal2", top), ("Metal1", bottom)],
    }
    return cell, pins
