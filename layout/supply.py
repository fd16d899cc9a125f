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
PREF_PULL_X = 58.2
COPY_CASCODE_X = 65.0
HEADER_X = 68.5
PD_X = 16.7

# vdd-domain enables, right of the mirror
HV_NMOS_Y = 10.0
HV_PMOS_Y = 13.5
HV_GATE_Y = 12.75
HV_RAIL = (18.3, 19.7)
ENABLE_X = 82.0
ENABLE_INVERTERS = (95.0, 98.0)
REFERENCE_X = 103.0
REFERENCE_INVERTER = 116.0
SREF_X = 121.0
IREF_Y = 21.5
VDD_OUT_X = 66.2
REF_Y = 15.9

# metal3 leads of xqc's cascode
CCOL_Y = 3.0
PREF_Y = 6.2

# cg divider, and the metal4 lines of cg and hdr
DIVIDER_X = 128.0
DIVIDER_Y = 4.0
CG_RISER_X = 72.78
CG_Y = 5.5
HDR_Y = 12.0

# metal4 lines along the bottom row
OFF_Y = 4.0
PD_B_Y = 7.0
CORE_ON_Y = 8.1
VDD_LV_Y = 9.2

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


def hv_gate_below(cell, x, y):
    """gate contact of a one-finger hv device below its active, metal1 pad centred at (x + 0.565, y - 0.38)"""
    box(cell, "GatPoly", x + 0.34, y - 0.58, x + 0.79, y - 0.18)
    box(cell, "Cont", x + 0.485, y - 0.46, x + 0.645, y - 0.30)
    box(cell, "Metal1", x + 0.385, y - 0.56, x + 0.745, y - 0.20)


def hv_inverter(cell, x, nmos_width, pmos_width):
    """gate pad at (x - 0.6, HV_GATE_Y), output on the stripe at x + 0.98"""
    device(cell, "nmosHV", {"w": um(nmos_width), "l": "0.45u", "ng": 1}, x, HV_NMOS_Y)
    device(cell, "pmosHV", {"w": um(pmos_width), "l": "0.45u", "ng": 1}, x, HV_PMOS_Y)
    box(cell, "GatPoly", x + 0.34, HV_NMOS_Y + nmos_width, x + 0.79, HV_PMOS_Y)
    box(cell, "GatPoly", x - 0.85, HV_GATE_Y - 0.2, x + 0.79, HV_GATE_Y + 0.2)
    box(cell, "Cont", x - 0.68, HV_GATE_Y - 0.08, x - 0.52, HV_GATE_Y + 0.08)
    box(cell, "Metal1", x - 0.78, HV_GATE_Y - 0.18, x - 0.42, HV_GATE_Y + 0.18)
    box(cell, "Metal1", x + 0.9, HV_NMOS_Y + nmos_width, x + 1.06, HV_PMOS_Y)
    box(cell, "Metal1", x + 0.07, VSS_RAIL[1] - 0.1, x + 0.23, HV_NMOS_Y)
    box(cell, "Metal1", x + 0.07, HV_PMOS_Y + pmos_width, x + 0.23, HV_RAIL[0] + 0.1)


def shifter(cell, x, gates, output):
    """weak hv pmos load over a stack of one-finger hv nmos; gates gives each stack gate's metal4 line, bottom first"""
    device(cell, "pmosHV", {"w": "0.3u", "l": "10u", "ng": 1}, x, HV_PMOS_Y)
    box(cell, "Metal1", x + 0.07, HV_PMOS_Y + 0.3, x + 0.23, HV_RAIL[0] + 0.1)

    # load gate to vss, down the left edge
    box(cell, "GatPoly", x + 0.34, HV_GATE_Y - 0.2, x + 0.79, HV_PMOS_Y - 0.18)
    box(cell, "Cont", x + 0.485, HV_GATE_Y - 0.08, x + 0.645, HV_GATE_Y + 0.08)
    box(cell, "Metal1", x + 0.385, VSS_RAIL[1] - 0.1, x + 0.745, HV_GATE_Y + 0.18)

    # stack, each drain bridged to the next source
    for index, line_y in enumerate(gates):
        nx = x + 1.5 + 1.8 * index
        device(cell, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, nx, HV_NMOS_Y)
        hv_gate_below(cell, nx, HV_NMOS_Y)
        box(cell, "Metal1", nx + 0.385, line_y, nx + 0.745, HV_NMOS_Y - 0.2)
        via(cell, "Metal1", "Metal4", nx + 0.565, line_y)
        left = x + 0.385 if index == 0 else nx - 0.9
        box(cell, "Metal1", left, HV_NMOS_Y, nx + 0.23, HV_NMOS_Y + 0.5)
    top = x + 1.5 + 1.8 * (len(gates) - 1) + 0.9
    box(cell, "Metal1", top, HV_NMOS_Y + 0.5, top + 0.16, HV_GATE_Y + 0.18)
    box(cell, "Metal1", top, HV_GATE_Y - 0.18, output - 0.42, HV_GATE_Y + 0.18)
    box(cell, "Metal1", x + 10.45, HV_GATE_Y - 0.18, x + 10.61, HV_PMOS_Y + 0.3)


def draw(layout):
    cell = layout.create_cell(CELL)

    # switch drivers and the pd inverter
    pd_x, on_b_x, on_x = DRIVERS
    inverter(cell, pd_x, 1.0, 1, 0.5)
    inverter(cell, on_b_x, 2.0, 2, 1.0)
    inverter(cell, on_x, 4.0, 2, 2.0)
    box(cell, "NWell", pd_x - 0.6, PMOS_Y - 0.5, on_x + 1.92, 14.6)
    device(cell, "ntap1", {"w": "8u", "l": "1u"}, pd_x + 0.3, TAP_Y)
    box(cell, "Metal1", pd_x - 0.6, SUPPLY_RAIL[0], on_x + 1.92, SUPPLY_RAIL[1])

    # core_on to on_b, on_b to on, and pd in from its own trunk
    box(cell, "Metal3", 5.0, GATE_Y - 0.15, on_b_x - 0.45, GATE_Y + 0.15)
    via(cell, "Metal1", "Metal3", on_b_x - 0.6, GATE_Y)
    box(cell, "Metal1", on_b_x + 0.58, GATE_Y - 0.15, on_x - 0.42, GATE_Y + 0.15)
    via(cell, "Metal1", "Metal2", on_x + 0.66, 8.6, 1, 1)
    box(cell, "Metal2", 12.5, 8.45, on_x + 0.81, 8.75)
    box(cell, "Metal2", 12.5, 0.0, 14.5, 8.75)
    box(cell, "Metal1", pd_x - 0.78, 5.19, pd_x - 0.42, GATE_Y + 0.18)
    via(cell, "Metal1", "Metal4", PD_X, 5.5)
    box(cell, "Metal4", PD_X - 0.5, 5.2, PD_X + 0.5, TOP)

    # pd_b, core_on and vdd_lv out to the enables on metal4
    via(cell, "Metal1", "Metal2", pd_x + 0.66, PD_B_Y, 1, 1)
    box(cell, "Metal2", pd_x + 0.51, PD_B_Y - 0.15, 38.35, PD_B_Y + 0.15)
    via(cell, "Metal2", "Metal4", 38.0, PD_B_Y)
    box(cell, "Metal4", 37.65, PD_B_Y - 0.3, REFERENCE_X + 2.4, PD_B_Y + 0.3)
    via(cell, "Metal3", "Metal4", on_b_x - 0.6, CORE_ON_Y)
    box(cell, "Metal4", on_b_x - 0.95, CORE_ON_Y - 0.3, ENABLE_X + 2.4, CORE_ON_Y + 0.3)
    via(cell, "Metal2", "Metal4", 26.0, 13.5)
    box(cell, "Metal2", on_x + 0.2, 13.19, on_x + 1.92, 13.81)
    box(cell, "Metal4", 25.65, VDD_LV_Y - 0.3, 26.35, 13.81)
    box(cell, "Metal4", 25.65, VDD_LV_Y - 0.3, REFERENCE_X + 4.2, VDD_LV_Y + 0.3)

    # disable shunts, xsh_cas then xsh_ref, gates on off
    device(cell, "nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, CAS_SHUNT_X, NMOS_Y)
    device(cell, "nmosHV", {"w": "20u", "l": "0.45u", "ng": 4}, REF_SHUNT_X, NMOS_Y)
    box(cell, "GatPoly", CAS_SHUNT_X - 0.85, NMOS_Y - 0.58, REF_SHUNT_X + 3.28, NMOS_Y - 0.18)
    box(cell, "Cont", CAS_SHUNT_X - 0.68, NMOS_Y - 0.46, CAS_SHUNT_X - 0.52, NMOS_Y - 0.30)
    box(cell, "Metal1", CAS_SHUNT_X - 0.78, NMOS_Y - 0.56, CAS_SHUNT_X - 0.42, NMOS_Y - 0.20)
    via(cell, "Metal1", "Metal4", CAS_SHUNT_X - 0.7, NMOS_Y - 0.38)
    box(cell, "Metal4", CAS_SHUNT_X - 1.05, OFF_Y - 0.3, ENABLE_INVERTERS[1] + 1.45, OFF_Y + 0.3)
    for stripe in (CAS_SHUNT_X + 0.07, REF_SHUNT_X + 0.07, REF_SHUNT_X + 1.73, REF_SHUNT_X + 3.39):
        box(cell, "Metal1", stripe, VSS_RAIL[1] - 0.1, stripe + 0.16, NMOS_Y + 0.2)
    box(cell, "Metal1", CAS_SHUNT_X + 0.9, NMOS_Y + 3.8, CAS_SHUNT_X + 1.06, 11.1)
    via(cell, "Metal1", "Metal2", CAS_SHUNT_X + 0.98, 11.0, 1, 1)
    for stripe in (REF_SHUNT_X + 0.9, REF_SHUNT_X + 2.56):
        box(cell, "Metal1", stripe, NMOS_Y + 4.8, stripe + 0.16, 10.2)
    box(cell, "Metal1", REF_SHUNT_X + 0.9, 9.8, REF_SHUNT_X + 5.3, 10.2)
    via(cell, "Metal1", "Metal3", REF_SHUNT_X + 4.9, 10.0)

    # mirror pair in one well with the header, sources on the hdr rail
    device(cell, "pmosHV", {"w": "7.5u", "l": "1u", "ng": 5}, MIRROR_X, PMOS_Y)
    device(cell, "pmosHV", {"w": "6u", "l": "1u", "ng": 4}, MIRROR_OUT_X, PMOS_Y)
    box(cell, "GatPoly", MIRROR_X + 0.34, PMOS_Y - 0.58, MIRROR_OUT_X + 5.48, PMOS_Y - 0.18)
    box(cell, "Cont", MIRROR_X + 1.45, PMOS_Y - 0.46, MIRROR_X + 1.61, PMOS_Y - 0.30)
    for origin, fingers in ((MIRROR_X, 5), (MIRROR_OUT_X, 4)):
        for k in range(fingers + 1):
            stripe = origin + 0.07 + 1.38 * k
            if k % 2:
                box(cell, "Metal1", stripe, 7.55, stripe + 0.16, PMOS_Y + 0.2)
            else:
                box(cell, "Metal1", stripe, PMOS_Y + 0.8, stripe + 0.16, SUPPLY_RAIL[0] + 0.1)
    box(cell, "Metal1", MIRROR_X + 1.45, 7.55, PREF_PULL_X + 0.25, 8.15)
    box(cell, "Metal1", MIRROR_OUT_X + 1.45, 7.55, MIRROR_OUT_X + 4.37, 8.15)
    box(cell, "Metal1", MIRROR_X - 0.5, SUPPLY_RAIL[0], MIRROR_X + 14.5, SUPPLY_RAIL[1])
    via(cell, "Metal1", "Metal2", MIRROR_X + 13.5, 13.5, 1, 2)
    box(cell, "Metal2", MIRROR_X + 13.0, 11.55, MIRROR_X + 14.0, 13.9)

    # header, sources up to the well tap rail, drains on the hdr bar, gate on off
    device(cell, "pmosHV", {"w": "40u", "l": "0.45u", "ng": 8}, HEADER_X, PMOS_Y)
    for k in range(9):
        stripe = HEADER_X + 0.07 + 0.83 * k
        if k % 2:
            box(cell, "Metal1", stripe - 0.065, 11.5, stripe + 0.225, 12.5)
            box(cell, "Via1", stripe - 0.015, 11.905, stripe + 0.175, 12.095)
        else:
            box(cell, "Metal1", stripe, PMOS_Y + 5.0, stripe + 0.16, 15.4)
    box(cell, "Metal2", MIRROR_X + 13.0, 11.55, HEADER_X + 7.5, 12.45)
    box(cell, "GatPoly", HEADER_X + 0.34, PMOS_Y - 0.58, HEADER_X + 7.7, PMOS_Y - 0.18)
    box(cell, "Cont", HEADER_X + 7.37, PMOS_Y - 0.46, HEADER_X + 7.53, PMOS_Y - 0.30)
    box(cell, "Metal1", HEADER_X + 7.27, OFF_Y, HEADER_X + 7.63, PMOS_Y - 0.20)
    via(cell, "Metal1", "Metal4", HEADER_X + 7.45, OFF_Y)
    box(cell, "NWell", MIRROR_X - 0.9, PMOS_Y - 0.9, HEADER_X + 8.5, 17.3)
    device(cell, "ntap1", {"w": "24u", "l": "1u"}, MIRROR_X + 0.5, 15.5)
    box(cell, "Metal1", MIRROR_X, 15.3, HEADER_X + 7.5, 16.7)

    # pref pull-down, gate on off
    device(cell, "nmosHV", {"w": "0.5u", "l": "0.45u", "ng": 1}, PREF_PULL_X, NMOS_Y)
    box(cell, "GatPoly", PREF_PULL_X - 0.85, NMOS_Y - 0.58, PREF_PULL_X + 0.79, NMOS_Y - 0.18)
    box(cell, "Cont", PREF_PULL_X - 0.68, NMOS_Y - 0.46, PREF_PULL_X - 0.52, NMOS_Y - 0.30)
    box(cell, "Metal1", PREF_PULL_X - 0.78, NMOS_Y - 0.56, PREF_PULL_X - 0.42, NMOS_Y - 0.20)
    via(cell, "Metal1", "Metal4", PREF_PULL_X - 0.7, NMOS_Y - 0.38)
    box(cell, "Metal1", PREF_PULL_X + 0.07, NMOS_Y + 0.5, PREF_PULL_X + 0.23, 7.6)
    box(cell, "Metal1", PREF_PULL_X + 0.9, VSS_RAIL[1] - 0.1, PREF_PULL_X + 1.06, NMOS_Y)

    # xqc's cascode, gate on cg, drains (odd stripes) to pref and sources (even stripes) to ccol
    # eight 2.5 um fingers keep it one row high; gate bar below, contacted right of the device
    x = COPY_CASCODE_X
    device(cell, "nmosHV", {"w": "20u", "l": "0.45u", "ng": 8}, x, NMOS_Y)
    gate_end = x + 0.34 + 0.83 * 7 + 0.45
    box(cell, "GatPoly", x + 0.34, NMOS_Y - 0.58, gate_end + 0.9, NMOS_Y - 0.18)
    box(cell, "Cont", gate_end + 0.47, NMOS_Y - 0.46, gate_end + 0.63, NMOS_Y - 0.30)
    box(cell, "Metal1", gate_end + 0.37, NMOS_Y - 0.56, CG_RISER_X + 0.3, NMOS_Y - 0.20)
    box(cell, "Metal1", CG_RISER_X - 0.3, NMOS_Y - 0.56, CG_RISER_X + 0.3, CG_Y + 0.35)
    via(cell, "Metal1", "Metal4", CG_RISER_X, CG_Y)
    for k in range(9):
        stripe = x + 0.07 + 0.83 * k
        low, high = (4.75, 4.94) if k % 2 == 0 else (6.35, 6.54)
        box(cell, "Metal1", stripe - 0.065, low - 0.1, stripe + 0.225, high + 0.1)
        box(cell, "Via1", stripe - 0.015, low, stripe + 0.175, high)
        if k % 2 == 0:
            box(cell, "Metal2", stripe - 0.065, CCOL_Y - 0.3, stripe + 0.225, high + 0.1)
            via(cell, "Metal2", "Metal3", stripe + 0.08, CCOL_Y, 1, 2)
        else:
            box(cell, "Metal2", stripe - 0.065, PREF_Y - 0.45, stripe + 0.225, high + 0.1)
            via(cell, "Metal2", "Metal3", stripe + 0.08, PREF_Y, 1, 2)
    box(cell, "Metal3", MIRROR_X + 3.3, CCOL_Y - 0.3, x + 0.07 + 0.83 * 8 + 0.4, CCOL_Y + 0.3)
    box(cell, "Metal3", MIRROR_X + 3.3, PREF_Y - 0.3, x + 0.07 + 0.83 * 7 + 0.4, PREF_Y + 0.3)

    # cg divider right of s_ref, both resistors bent so that their ends sit at the bottom
    # xcg_bot from vss to cg, then xcg_top from cg to hdr; cg and hdr reach the cascode and the header
    # on metal4 lines of their own
    device(cell, "rhigh", {"w": "0.5u", "l": "11u", "b": 3}, DIVIDER_X, DIVIDER_Y)
    device(cell, "rhigh", {"w": "0.5u", "l": "8.6u", "b": 1}, DIVIDER_X + 3.5, DIVIDER_Y)
    ends = DIVIDER_Y - 0.64, DIVIDER_Y - 0.04
    box(cell, "Metal1", DIVIDER_X - 3.0, VSS_RAIL[0], DIVIDER_X + 1.0, VSS_RAIL[1])
    box(cell, "Metal1", DIVIDER_X + 0.02, VSS_RAIL[1] - 0.1, DIVIDER_X + 0.48, DIVIDER_Y - 0.15)
    box(cell, "Metal1", DIVIDER_X + 2.06, ends[0], DIVIDER_X + 3.98, ends[1])
    via(cell, "Metal1", "Metal4", DIVIDER_X + 3.0, ends[0] + 0.3)
    box(cell, "Metal4", DIVIDER_X + 2.7, ends[0] - 0.2, DIVIDER_X + 3.3, CG_Y + 0.3)
    box(cell, "Metal4", CG_RISER_X - 0.3, CG_Y - 0.3, DIVIDER_X + 3.3, CG_Y + 0.3)
    box(cell, "Metal1", DIVIDER_X + 4.2, ends[0], DIVIDER_X + 6.6, ends[1])
    via(cell, "Metal1", "Metal4", DIVIDER_X + 6.3, ends[0] + 0.3)
    box(cell, "Metal4", DIVIDER_X + 6.0, ends[0] - 0.2, DIVIDER_X + 6.6, HDR_Y + 0.3)
    box(cell, "Metal4", HEADER_X + 6.1, HDR_Y - 0.3, DIVIDER_X + 6.6, HDR_Y + 0.3)
    via(cell, "Metal2", "Metal4", HEADER_X + 6.4, HDR_Y)

    # pref down to its metal3 lead, ccol out to the amplifier, and vcas out with the vcas shunt's drain
    via(cell, "Metal1", "Metal2", MIRROR_X + 4.3, 7.85)
    box(cell, "Metal2", MIRROR_X + 3.3, PREF_Y - 0.45, MIRROR_X + 5.3, 8.2)
    via(cell, "Metal2", "Metal3", MIRROR_X + 4.3, PREF_Y, 2, 2)
    box(cell, "Metal2", MIRROR_X + 3.3, 0.0, MIRROR_X + 5.3, CCOL_Y + 0.45)
    via(cell, "Metal2", "Metal3", MIRROR_X + 4.3, CCOL_Y, 2, 2)
    via(cell, "Metal1", "Metal2", MIRROR_OUT_X + 2.9, 7.85)
    box(cell, "Metal2", MIRROR_OUT_X + 1.9, 0.0, MIRROR_OUT_X + 3.9, 11.15)
    box(cell, "Metal2", CAS_SHUNT_X + 0.83, 10.85, MIRROR_OUT_X + 3.9, 11.15)

    # bias enable: shifter, then en and off
    first, second = ENABLE_INVERTERS
    shifter(cell, ENABLE_X, [CORE_ON_Y, PD_B_Y, VDD_LV_Y], first)
    hv_inverter(cell, first, 0.5, 1.0)
    hv_inverter(cell, second, 2.0, 4.0)
    box(cell, "Metal1", first + 0.9, HV_GATE_Y - 0.18, second - 0.42, HV_GATE_Y + 0.18)
    box(cell, "Metal1", second + 0.9, OFF_Y, second + 1.06, HV_NMOS_Y)
    via(cell, "Metal1", "Metal4", second + 1.1, OFF_Y)

    # s_ref control: shifter, then ref_on
    shifter(cell, REFERENCE_X, [PD_B_Y, VDD_LV_Y], REFERENCE_INVERTER)
    hv_inverter(cell, REFERENCE_INVERTER, 0.5, 1.0)
    box(cell, "Metal1", REFERENCE_INVERTER + 0.9, 10.8, SREF_X - 0.42, 11.2)
    box(cell, "Metal1", SREF_X - 0.78, HV_NMOS_Y - 0.56, SREF_X - 0.42, 11.2)

    # well, thick oxide and rails of the enables, one oxide region since the devices sit closer than its spacing
    box(cell, "ThickGateOx", ENABLE_X - 0.9, HV_NMOS_Y - 0.7, SREF_X + 4.0, HV_PMOS_Y + 4.7)
    box(cell, "NWell", ENABLE_X - 0.9, HV_PMOS_Y - 0.7, REFERENCE_INVERTER + 2.6, 20.2)
    device(cell, "ntap1", {"w": "35u", "l": "1u"}, ENABLE_X, 18.5)
    box(cell, "Metal1", 78.0, HV_RAIL[0], REFERENCE_INVERTER + 2.2, HV_RAIL[1])
    via(cell, "Metal1", "TopMetal2", 78.5, 19.0)
    box(cell, "TopMetal2", 72.0, 16.5, 80.0, 21.0)

    # s_ref: even stripes on the iref pin, odd stripes on ref
    device(cell, "nmosHV", {"w": "20u", "l": "0.45u", "ng": 4}, SREF_X, HV_NMOS_Y)
    box(cell, "GatPoly", SREF_X - 0.85, HV_NMOS_Y - 0.58, SREF_X + 3.28, HV_NMOS_Y - 0.18)
    box(cell, "Cont", SREF_X - 0.68, HV_NMOS_Y - 0.46, SREF_X - 0.52, HV_NMOS_Y - 0.30)
    for k in range(5):
        stripe = SREF_X + 0.07 + 0.83 * k
        if k % 2:
            box(cell, "Metal1", stripe, 8.0, stripe + 0.16, HV_NMOS_Y)
        else:
            box(cell, "Metal1", stripe, HV_NMOS_Y + 5.0, stripe + 0.16, 16.8)
    box(cell, "Metal1", SREF_X + 0.07, 16.4, SREF_X + 4.05, 16.8)
    via(cell, "Metal1", "Metal3", SREF_X + 3.7, 16.6)
    box(cell, "Metal3", SREF_X + 3.35, 16.3, SREF_X + 4.05, IREF_Y + 0.3)
    box(cell, "Metal1", SREF_X - 0.05, 8.0, SREF_X + 2.72, 8.4)
    via(cell, "Metal1", "Metal3", SREF_X + 0.3, 8.2)
    box(cell, "Metal3", SREF_X - 0.05, 7.89, SREF_X + 0.65, REF_Y + 0.5)

    # iref pin to s_ref's drain, ref back to the shunt and down to the amplifier
    box(cell, "Metal3", 9.0, IREF_Y - 0.3, SREF_X + 4.05, IREF_Y + 0.3)
    box(cell, "Metal3", REF_SHUNT_X + 3.9, REF_Y - 0.5, SREF_X + 0.65, REF_Y + 0.5)
    box(cell, "Metal3", REF_SHUNT_X + 3.9, 0.0, REF_SHUNT_X + 5.9, REF_Y + 0.5)

    # substrate tie and vss drop
    device(cell, "ptap1", {"w": "109.5u", "l": "1u"}, 16.5, 1.0)
    box(cell, "Metal1", 16.5, VSS_RAIL[0], 126.0, VSS_RAIL[1])
    box(cell, "Metal5", 28.0, 0.0, 38.0, ROWS[0])
    for x in (30.0, 33.0, 36.0):
        via(cell, "Metal1", "Metal5", x, 1.8)

    # supply trunks
    box(cell, "Metal3", 0.0, 0.0, 3.0, TOP)
    box(cell, "Metal3", 5.0, GATE_Y - 0.15, 7.0, TOP)
    box(cell, "Metal3", 9.0, IREF_Y - 0.3, 11.0, TOP)
    box(cell, "Metal2", 0.0, 13.2, on_x + 1.92, 13.8)
    via(cell, "Metal2", "Metal3", 1.5, 13.5)
    for x in DRIVERS:
        via(cell, "Metal1", "Metal2", x + 0.6, 13.5)

    # vdd down to the amplifier's cascode gate and tank clamp
    box(cell, "Metal5", VDD_OUT_X - 1.0, 0.0, VDD_OUT_X + 1.0, 18.2)
    via(cell, "Metal5", "TopMetal2", VDD_OUT_X, 17.5)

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

    # vdd down to the mirror's well tap
    box(cell, "Metal1", MIRROR_X + 6.3, 15.3, MIRROR_X + 7.7, 19.4)
    via(cell, "Metal1", "TopMetal2", MIRROR_X + 7.0, 18.6, 4, 4)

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
        "pd": [("Metal4", db.DBox(PD_X - 0.5, TOP - 2.0, PD_X + 0.5, TOP))],
        "on": [("Metal2", db.DBox(12.5, 0.0, 14.5, 2.0))],
        "vdd_out": [("Metal5", db.DBox(VDD_OUT_X - 1.0, 0.0, VDD_OUT_X + 1.0, 2.0))],
        "ccol": [("Metal2", db.DBox(MIRROR_X + 3.3, 0.0, MIRROR_X + 5.3, 2.0))],
        "vcas": [("Metal2", db.DBox(MIRROR_OUT_X + 1.9, 0.0, MIRROR_OUT_X + 3.9, 2.0))],
    }
    return cell, pins


# inner nets that benches probe, labelled by the top cell
PROBES = [("en", "Metal1", db.DPoint(ENABLE_INVERTERS[0] + 0.98, 11.5)),
          ("ref_on", "Metal1", db.DPoint(REFERENCE_INVERTER + 0.98, 12.0))]
