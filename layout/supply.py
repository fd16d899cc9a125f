import klayout.db as db

from common import box, device, via

CELL = "lna_core_supply"

UNIT_MIM = 58.0
LV_MIM = 26.0
DAMP_RESISTOR = {"w": "10u", "l": "0.5u"}

# bottom row heights
VSS_RAIL = (0.6, 3.0)
NMOS_Y = 4.5
GATE_Y = 7.8
PMOS_Y = 9.5
TAP_Y = 13.0
SUPPLY_RAIL = (12.8, 14.2)

# bottom row columns
DRIVERS = (17.5, 21.0, 24.5)
CAS_SHUNT_X = 40.0
REF_SHUNT_X = 42.6
MIRROR_X = 51.0
MIRROR_OUT_X = 59.2

# mim array
ARRAY_X = 34.0
ARRAY_Y = 24.0
COLUMNS = (ARRAY_X, ARRAY_X + UNIT_MIM + 12.0, ARRAY_X + 2 * UNIT_MIM + 16.0)
ROWS = (ARRAY_Y, ARRAY_Y + UNIT_MIM + 4.0)
TOP = ROWS[1] + UNIT_MIM + 8.0


def um(value):
    return f"{value:g}u"


def inverter(cell, x, pmos_width, pmos_fingers, nmos_width):
    device(cell, "nmos", {"w": um(nmos_width), "l": "0.13u", "ng": 1}, x, NMOS_Y)
    device(cell, "pmos", {"w": um(pmos_width), "l": "0.13u", "ng": pmos_fingers}, x, PMOS_Y)

    # gate
    box(cell, "GatPoly", x + 0.34, NMOS_Y + nmos_width, x + 0.47, PMOS_Y)
    box(cell, "GatPoly", x + 0.34, PMOS_Y - 0.48, x + 0.47 + 0.51 * (pmos_fingers - 1), PMOS_Y - 0.18)
    box(cell, "GatPoly", x - 0.75, GATE_Y - 0.15, x + 0.47, GATE_Y + 0.15)
    box(cell, "Cont", x - 0.68, GATE_Y - 0.08, x - 0.52, GATE_Y + 0.08)
    box(cell, "Metal1", x - 0.78, GATE_Y - 0.18, x - 0.42, GATE_Y + 0.18)

    # drain and sources
    box(cell, "Metal1", x + 0.58, NMOS_Y, x + 0.74, PMOS_Y + 0.2)
    box(cell, "Metal1", x + 0.07, VSS_RAIL[1] - 0.1, x + 0.23, NMOS_Y + 0.2)
    for k in range(0, pmos_fingers + 1, 2):
        stripe = x + 0.07 + 0.51 * k
        box(cell, "Metal1", stripe, PMOS_Y + pmos_width / pmos_fingers - 0.2, stripe + 0.16, SUPPLY_RAIL[0] + 0.1)


def draw(layout):
    cell = layout.create_cell(CELL)

    # switch drivers
    off_x, on_b_x, on_x = DRIVERS
    inverter(cell, off_x, 1.0, 1, 0.5)
    inverter(cell, on_b_x, 2.0, 2, 1.0)
    inverter(cell, on_x, 4.0, 2, 2.0)
    box(cell, "NWell", off_x - 0.6, PMOS_Y - 0.5, on_x + 1.92, 14.6)
    device(cell, "ntap1", {"w": "8u", "l": "1u"}, off_x + 0.3, TAP_Y)
    box(cell, "Metal1", off_x - 0.6, SUPPLY_RAIL[0], on_x + 1.92, SUPPLY_RAIL[1])

    # core_on, on_b, off and on
    box(cell, "Metal3", 5.0, GATE_Y - 0.15, on_b_x - 0.45, GATE_Y + 0.15)
    via(cell, "Metal1", "Metal3", off_x - 0.6, GATE_Y)
    via(cell, "Metal1", "Metal3", on_b_x - 0.6, GATE_Y)
    box(cell, "Metal1", on_b_x + 0.58, GATE_Y - 0.15, on_x - 0.42, GATE_Y + 0.15)
    via(cell, "Metal1", "Metal2", off_x + 0.66, 7.0, 1, 1)
    box(cell, "Metal2", off_x + 0.51, 6.85, CAS_SHUNT_X - 0.45, 7.15)
    box(cell, "Metal2", CAS_SHUNT_X - 0.75, NMOS_Y - 0.38, CAS_SHUNT_X - 0.45, 7.15)
    via(cell, "Metal1", "Metal2", on_x + 0.66, 8.6, 1, 1)
    box(cell, "Metal2", 12.5, 8.45, on_x + 0.81, 8.75)
    box(cell, "Metal2", 12.5, 0.0, 14.5, 8.75)

    # disable shunts, xsh_cas then xsh_ref
    device(cell, "nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, CAS_SHUNT_X, NMOS_Y)
    device(cell, "nmosHV", {"w": "20u", "l": "0.45u", "ng": 4}, REF_SHUNT_X, NMOS_Y)
    box(cell, "GatPoly", CAS_SHUNT_X - 0.85, NMOS_Y - 0.58, REF_SHUNT_X + 3.28, NMOS_Y - 0.18)
    box(cell, "Cont", CAS_SHUNT_X - 0.68, NMOS_Y - 0.46, CAS_SHUNT_X - 0.52, NMOS_Y - 0.30)
    box(cell, "Metal1", CAS_SHUNT_X - 0.78, NMOS_Y - 0.56, CAS_SHUNT_X - 0.42, NMOS_Y - 0.20)
    via(cell, "Metal1", "Metal2", CAS_SHUNT_X - 0.6, NMOS_Y - 0.38, 1, 1)
    for stripe in (CAS_SHUNT_X + 0.07, REF_SHUNT_X + 0.07, REF_SHUNT_X + 1.73, REF_SHUNT_X + 3.39):
        box(cell, "Metal1", stripe, VSS_RAIL[1] - 0.1, stripe + 0.16, NMOS_Y + 0.2)
    box(cell, "Metal1", CAS_SHUNT_X + 0.9, NMOS_Y + 3.8, CAS_SHUNT_X + 1.06, 11.1)
    via(cell, "Metal1", "Metal2", CAS_SHUNT_X + 0.98, 11.0, 1, 1)
    for stripe in (REF_SHUNT_X + 0.9, REF_SHUNT_X + 2.56):
        box(cell, "Metal1", stripe, NMOS_Y + 4.8, stripe + 0.16, 10.2)
    box(cell, "Metal1", REF_SHUNT_X + 0.9, 9.8, REF_SHUNT_X + 5.3, 10.2)
    via(cell, "Metal1", "Metal3", REF_SHUNT_X + 4.9, 10.0)

    # mirror pair in one well
    device(cell, "pmosHV", {"w": "5u", "l": "1u", "ng": 5}, MIRROR_X, PMOS_Y)
    device(cell, "pmosHV", {"w": "4u", "l": "1u", "ng": 4}, MIRROR_OUT_X, PMOS_Y)
    box(cell, "GatPoly", MIRROR_X + 0.34, PMOS_Y - 0.58, MIRROR_OUT_X + 5.48, PMOS_Y - 0.18)
    box(cell, "Cont", MIRROR_X + 1.45, PMOS_Y - 0.46, MIRROR_X + 1.61, PMOS_Y - 0.30)
    for origin, fingers in ((MIRROR_X, 5), (MIRROR_OUT_X, 4)):
        for k in range(fingers + 1):
            stripe = origin + 0.07 + 1.38 * k
            if k % 2:
                box(cell, "Metal1", stripe, 7.55, stripe + 0.16, PMOS_Y + 0.2)
            else:
                box(cell, "Metal1", stripe, PMOS_Y + 0.8, stripe + 0.16, SUPPLY_RAIL[0] + 0.1)
    box(cell, "Metal1", MIRROR_X + 1.45, 7.55, MIRROR_X + 7.13, 8.15)
    box(cell, "Metal1", MIRROR_OUT_X + 1.45, 7.55, MIRROR_OUT_X + 4.37, 8.15)
    box(cell, "NWell", MIRROR_X - 0.9, PMOS_Y - 0.9, MIRROR_OUT_X + 6.72, 14.6)
    device(cell, "ntap1", {"w": "13u", "l": "1u"}, MIRROR_X + 0.5, TAP_Y)
    box(cell, "Metal1", MIRROR_X - 0.5, SUPPLY_RAIL[0], MIRROR_X + 14.5, SUPPLY_RAIL[1])

    # pref, vcas and iref out
    via(cell, "Metal1", "Metal2", MIRROR_X + 4.3, 7.85)
    box(cell, "Metal2", MIRROR_X + 3.3, 0.0, MIRROR_X + 5.3, 8.2)
    via(cell, "Metal1", "Metal2", MIRROR_OUT_X + 2.9, 7.85)
    box(cell, "Metal2", MIRROR_OUT_X + 1.9, 0.0, MIRROR_OUT_X + 3.9, 11.15)
    box(cell, "Metal2", CAS_SHUNT_X + 0.83, 10.85, MIRROR_OUT_X + 3.9, 11.15)
    box(cell, "Metal3", REF_SHUNT_X + 3.9, 0.0, REF_SHUNT_X + 5.9, 17.0)
    box(cell, "Metal3", 9.0, 15.0, REF_SHUNT_X + 5.9, 17.0)

    # substrate tie and vss drop
    device(cell, "ptap1", {"w": "49u", "l": "1u"}, 16.5, 1.0)
    box(cell, "Metal1", 16.5, VSS_RAIL[0], 65.5, VSS_RAIL[1])
    box(cell, "Metal5", 28.0, 0.0, 38.0, ROWS[0])
    for x in (30.0, 33.0, 36.0):
        via(cell, "Metal1", "Metal5", x, 1.8)

    # supply trunks
    box(cell, "Metal3", 0.0, 0.0, 3.0, TOP)
    box(cell, "Metal3", 5.0, GATE_Y - 0.15, 7.0, TOP)
    box(cell, "Metal3", 9.0, 15.0, 11.0, TOP)
    box(cell, "Metal2", 0.0, 13.2, on_x + 1.92, 13.8)
    via(cell, "Metal2", "Metal3", 1.5, 13.5)
    for x in DRIVERS:
        via(cell, "Metal1", "Metal2", x + 0.6, 13.5)

    # vdd_lv decoupling
    lv_top = ROWS[0] + LV_MIM
    device(cell, "cmim", {"w": um(LV_MIM), "l": um(LV_MIM)}, 2.5, ROWS[0])
    box(cell, "TopMetal2", 0.5, ROWS[0] - 1.0, LV_MIM + 3.0, lv_top + 4.5)
    via(cell, "Metal3", "TopMetal2", 1.5, lv_top + 3.0, 4, 4)
    for i in range(int(LV_MIM // 5)):
        for j in range(int(LV_MIM // 5)):
            via(cell, "TopMetal1", "TopMetal2", 6.0 + 5.0 * i, ROWS[0] + 4.0 + 5.0 * j, 4, 4)

    # vdd and damping mims
    for x in COLUMNS:
        for y in ROWS:
            device(cell, "cmim", {"w": um(UNIT_MIM), "l": um(UNIT_MIM)}, x, y)
            for dx in (-6.0, -2.0, 2.0, 6.0):
                for j in range(int(UNIT_MIM // 5)):
                    via(cell, "TopMetal1", "TopMetal2", x + UNIT_MIM / 2 + dx, y + 4.0 + 5.0 * j, 4, 4)
    box(cell, "Metal5", COLUMNS[0] - 0.6, ROWS[0] - 0.6, COLUMNS[0] + UNIT_MIM + 0.6, TOP)
    box(cell, "Metal5", COLUMNS[1] - 0.6, ROWS[0] - 0.6, COLUMNS[2] + UNIT_MIM + 0.6, ROWS[1] + UNIT_MIM + 0.6)

    # vdd straps stay 20 um wide, since TopMetal2 over 30 um wide needs slits
    for x in COLUMNS:
        bottom = 16.5 if x == COLUMNS[0] else ROWS[0] - 0.5
        box(cell, "TopMetal2", x + UNIT_MIM / 2 - 10.0, bottom, x + UNIT_MIM / 2 + 10.0, TOP)
    box(cell, "TopMetal2", COLUMNS[0] + UNIT_MIM / 2 - 10.0, TOP - 6.0, COLUMNS[2] + UNIT_MIM / 2 + 10.0, TOP)

    # vdd down to the mirror
    box(cell, "Metal1", MIRROR_X + 6.3, SUPPLY_RAIL[1] - 0.2, MIRROR_X + 7.7, 17.5)
    via(cell, "Metal1", "TopMetal2", MIRROR_X + 7.0, 17.5, 4, 4)

    # damping resistor between the vss and damp plates
    resistor_x = COLUMNS[0] + UNIT_MIM + 6.0
    resistor_y = ROWS[0] + 24.0
    device(cell, "rppd", DAMP_RESISTOR, resistor_x + 0.5, resistor_y, rotation=1)
    box(cell, "Metal1", resistor_x - 4.0, resistor_y + 0.02, resistor_x - 0.13, resistor_y + 9.98)
    box(cell, "Metal1", resistor_x + 0.63, resistor_y + 0.02, resistor_x + 4.5, resistor_y + 9.98)
    box(cell, "Metal5", COLUMNS[0] + UNIT_MIM, resistor_y, resistor_x - 2.2, resistor_y + 10.0)
    box(cell, "Metal5", resistor_x + 2.7, resistor_y, COLUMNS[1], resistor_y + 10.0)
    for j in range(5):
        via(cell, "Metal1", "Metal5", resistor_x - 3.0, resistor_y + 1.0 + 2.0 * j)
        via(cell, "Metal1", "Metal5", resistor_x + 3.5, resistor_y + 1.0 + 2.0 * j)

    pins = {
        "vdd": [("TopMetal2", db.DBox(COLUMNS[0] + UNIT_MIM / 2 - 10.0, TOP - 2.0, COLUMNS[2] + UNIT_MIM / 2 + 10.0, TOP))],
        "vss": [("Metal5", db.DBox(COLUMNS[0] - 0.6, TOP - 2.0, COLUMNS[0] + UNIT_MIM + 0.6, TOP)),
                ("Metal5", db.DBox(28.0, 0.0, 38.0, 2.0))],
        "vdd_lv": [("Metal3", db.DBox(0.0, TOP - 2.0, 3.0, TOP)), ("Metal3", db.DBox(0.0, 0.0, 3.0, 2.0))],
        "core_on": [("Metal3", db.DBox(5.0, TOP - 2.0, 7.0, TOP))],
        "iref": [("Metal3", db.DBox(9.0, TOP - 2.0, 11.0, TOP)), ("Metal3", db.DBox(REF_SHUNT_X + 3.9, 0.0, REF_SHUNT_X + 5.9, 2.0))],
        "on": [("Metal2", db.DBox(12.5, 0.0, 14.5, 2.0))],
        "pref": [("Metal2", db.DBox(MIRROR_X + 3.3, 0.0, MIRROR_X + 5.3, 2.0))],
        "vcas": [("Metal2", db.DBox(MIRROR_OUT_X + 1.9, 0.0, MIRROR_OUT_X + 3.9, 2.0))],
    }
    return cell, pins
