import klayout.db as db

from common import box, device, via

C1_SIDE = 16.5
C2_SIDE = 17
RB_LENGTH = 5.6
M3_Y = 60.0
VDD_X = 102.6
CLAMP_X = 146.0
CLAMP_Y = 82.0
CLAMP_MID_X = 160.0
BASE_CLAMP_X = 108.0
BASE_CLAMP_Y = 24.0

WIDTH = 210.0
HEIGHT = 108.0
ROW_Y = 42.0
CAP_RIGHT = 186.0

# inner nets that benches probe, labelled by the top cell
PROBES = [("tap", "TopMetal1", db.DPoint(CAP_RIGHT + 2, 52.0)), ("col", "Metal2", db.DPoint(37.0, ROW_Y + 6.8))]


def bar(cell, layers, x1, y1, x2, y2):
    for name in layers:
        box(cell, name, x1, y1, x2, y2)


def strap_vias(cell, bottom, top, x1, y1, x2, y2):
    """Vias filling a strap at 0.41 um pitch, at most three rows: larger arrays need a wider space (V1.b1)."""
    columns = int((x2 - x1 - 0.2) / 0.41)
    rows = min(3, int((y2 - y1 - 0.2) / 0.41))
    via(cell, bottom, top, round((x1 + x2) / 2, 2), round((y1 + y2) / 2, 2), columns, rows)


def top_vias(cell, x, y, columns, rows):
    # common.via gives TopVia2 a quarter of the columns and rows it is handed
    via(cell, "TopMetal1", "TopMetal2", x, y, 4 * columns, 4 * rows)


def draw(layout):
    cell = layout.create_cell("lna_core_amp")
    y = ROW_Y

    # hbt row
    # the replica and its copy sit mid-row so they run at the temperature of q1
    q1 = [35.6, 47.85, 60.1, 72.35, 99.85, 112.1, 124.35, 136.6]
    dummies = [23.35, 155.55]
    qr_x, qc_x, qd_x = 84.6, 93.15, 148.85
    for x in q1 + dummies:
        device(cell, "npn13G2", {"Nx": 4}, x, y)
    device(cell, "npn13G2", {"Nx": 2}, qr_x, y)
    device(cell, "npn13G2", {"Nx": 1}, qc_x, y)
    device(cell, "npn13G2", {"Nx": 1}, qd_x, y)

    # q1 collectors, bases and emitters
    col_left, col_right = q1[0] - 0.925, q1[-1] + 6.475
    for x in q1:
        box(cell, "Metal1", x - 0.925, y + 1.02, x + 6.475, y + 4.3)
        box(cell, "Metal1", x - 0.975, y - 4.3, x + 6.525, y - 1.02)
    for x in q1:
        via(cell, "Metal2", "TopMetal1", x + 2.775, y, 16, 3)
    bar(cell, ["Metal1", "Metal2"], col_left, y + 4.3, col_right, y + 9.3)
    strap_vias(cell, "Metal1", "Metal2", col_left, y + 4.3, col_right, y + 9.3)

    # collector bleed, both heads at its foot: one on the strap, one up to the vss riser
    device(cell, "rppd", {"w": "0.5u", "l": "23u", "b": 3}, 40, y + 11)
    box(cell, "Metal1", 40.02, y + 9.3, 40.48, y + 10.87)
    via(cell, "Metal1", "Metal4", 42.29, y + 10.7, 2, 2)
    box(cell, "Metal4", 21, y + 10.2, 42.64, y + 11.2)
    bar(cell, ["Metal1", "Metal2"], 15.5, y - 8.3, col_right, y - 4.3)
    strap_vias(cell, "Metal1", "Metal2", 15.5, y - 8.3, col_right, y - 4.3)

    # emitter strap to the left edge
    bar(cell, ["TopMetal1", "TopMetal2"], 0, y - 3, col_right, y + 3)
    top_vias(cell, round(col_right / 2, 2), y, 72, 2)

    # cbe under the base pin
    device(cell, "cmim", {"w": "10u", "l": "10u"}, 3, 22.5)
    box(cell, "TopMetal2", 0, 20.5, 18, 36.8)
    top_vias(cell, 8, 27.5, 3, 3)
    via(cell, "Metal2", "TopMetal2", 16.5, y - 6.3, 4, 3)
    box(cell, "Metal5", 6.5, 32.5, 9.5, 43)
    via(cell, "Metal5", "TopMetal1", 8, 42, 2, 2)

    # dummies and row taps
    # every dummy terminal goes to vss, so the compare drops the dummies
    for x in dummies:
        box(cell, "Metal1", x - 0.35, y - 1.26, x + 0.35, y + 1.46)
        box(cell, "Metal1", x - 0.925, y + 1.02, x + 6.475, y + 3.2)
        via(cell, "Metal1", "Metal4", x + 2.775, y + 2.6, 8, 2)
    device(cell, "ptap1", {"w": "1.5u", "l": "6u"}, 17.5, y - 3)
    box(cell, "Metal1", 18.3, y - 1.26, 22.5, y - 1.02)
    device(cell, "ptap1", {"w": "1.5u", "l": "6u"}, 165.2, y - 3)
    box(cell, "Metal1", 162.0, y - 1.26, 165.9, y - 1.02)

    # replica and copy leads
    box(cell, "Metal1", qr_x - 2.85, y + 1.02, qr_x - 0.1, y + 2.91)
    via(cell, "Metal1", "Metal3", qr_x - 2.5, y + 2.6, 2, 2)
    via(cell, "Metal2", "Metal3", qr_x + 0.925, y, 6, 3)
    box(cell, "Metal1", qr_x + 1.9, y - 2.91, qr_x + 4.35, y - 1.02)
    via(cell, "Metal1", "Metal3", qr_x + 4.0, y - 2.6, 2, 2)
    box(cell, "Metal1", qc_x + 0.35, y + 1.01, qc_x + 2.85, y + 2.91)
    via(cell, "Metal1", "Metal3", qc_x + 2.5, y + 2.6, 2, 2)
    via(cell, "Metal2", "Metal3", qc_x, y, 3, 3)
    box(cell, "Metal1", qc_x - 2.85, y - 2.91, qc_x - 0.35, y - 1.02)
    via(cell, "Metal1", "Metal3", qc_x - 2.5, y - 2.6, 2, 2)

    # stack diode: base to collector strap, 0.25 um from the 0.7 um emitter metal (M1.e asks 0.22 um)
    box(cell, "Metal1", qd_x + 0.6, y - 1.26, qd_x + 0.925, y + 1.25)
    box(cell, "Metal2", qd_x + 0.65, y - 0.785, dummies[1] - 0.55, y + 0.77)

    # bias leads
    box(cell, "Metal3", 81.6, 11.7, 82.6, HEIGHT)
    box(cell, "Metal3", 84.35, 32.1, 86.7, y + 0.5)
    box(cell, "Metal3", 88.1, 25.0, 89.1, y - 2.25)
    box(cell, "Metal3", 90.15, 16.0, 91.15, y - 2.25)
    box(cell, "Metal3", 92.46, 29.1, 93.84, y + 0.5)
    box(cell, "Metal3", 95.15, y + 2.3, 96.15, HEIGHT)
    box(cell, "Metal3", 80.6, HEIGHT - 4, 82.6, HEIGHT)
    box(cell, "Metal3", 94.15, HEIGHT - 4, 96.15, HEIGHT)

    # base reverse clamp under the base strap: odd stripes on the base, even stripes and gates on the emitter
    bx, by = BASE_CLAMP_X, BASE_CLAMP_Y
    device(cell, "nmosHV", {"w": "60u", "l": "0.45u", "ng": 12}, bx, by)
    for k in range(13):
        x = bx + 0.07 + 0.83 * k
        if k % 2:
            box(cell, "Metal1", x, by + 5, x + 0.16, y - 8.2)
        else:
            box(cell, "Metal1", x, by - 2.0, x + 0.16, by)
    box(cell, "GatPoly", bx - 0.85, by - 0.58, bx + 9.92, by - 0.18)
    box(cell, "Cont", bx - 0.68, by - 0.46, bx - 0.52, by - 0.30)
    box(cell, "Metal1", bx - 0.78, by - 2.4, bx - 0.42, by - 0.20)
    box(cell, "Metal1", bx - 3.5, by - 2.4, bx + 10.4, by - 1.8)
    via(cell, "Metal1", "TopMetal1", bx - 2.7, by - 2.1, 2, 2)
    box(cell, "TopMetal1", bx - 3.5, by - 3.0, bx - 1.7, y)
    device(cell, "ptap1", {"w": "1u", "l": "4u"}, bx + 12, by)
    via(cell, "Metal1", "Metal4", bx + 12.5, by + 2, 2, 4)
    box(cell, "Metal4", bx + 12, 0, bx + 13, by + 3)

    # replica and copy emitter resistors
    device(cell, "rppd", {"w": "27u", "l": "0.5u"}, 70, 31.5)
    via(cell, "Metal1", "Metal3", 85.5, 32.28, 5, 1)
    via(cell, "Metal1", "Metal4", 75, 31.22, 10, 1)
    box(cell, "Metal4", 72.9, 0, 77.1, 31.32)
    device(cell, "rppd", {"w": "13.6u", "l": "0.5u"}, 86, 28.5)
    via(cell, "Metal1", "Metal3", 93.15, 29.28, 3, 1)
    via(cell, "Metal1", "Metal4", 96.2, 28.22, 6, 1)
    box(cell, "Metal4", 94.9, 0, 97.5, 28.32)

    # replica and copy base resistors
    device(cell, "rppd", {"w": "0.5u", "l": "23u", "b": 3}, 80, 23, rotation=1)
    device(cell, "rppd", {"w": "0.5u", "l": "22.8u", "b": 7}, 80, 14, rotation=1)
    for head_y, lead_x, lead_right in [(25.29, 88.6, 89.1), (23.25, 82.1, 82.6),
                                       (19.01, 90.65, 91.15), (14.25, 82.1, 82.6)]:
        via(cell, "Metal1", "Metal2", 80.3, head_y, 1, 1)
        box(cell, "Metal2", 80.1, head_y - 0.25, lead_right, head_y + 0.25)
        via(cell, "Metal2", "Metal3", lead_x, head_y, 2, 2)

    # reference decoupling and rb
    box(cell, "Metal2", 8.0, 11.75, 82.6, 12.25)
    via(cell, "Metal2", "Metal3", 82.1, 12.0, 2, 2)
    device(cell, "cmim", {"w": "20u", "l": "20u"}, 30, 6)
    via(cell, "Metal2", "TopMetal1", 52.5, 12.0, 2, 2)
    box(cell, "TopMetal1", 48.5, 11.18, 53.32, 12.82)
    box(cell, "Metal5", 22, 10, 30, 14)
    via(cell, "Metal4", "Metal5", 24, 12, 2, 2)
    device(cell, "rppd", {"w": "0.5u", "l": f"{RB_LENGTH}u"}, 8, 11.75 - 0.13 - RB_LENGTH)
    via(cell, "Metal1", "Metal2", 8.25, 11.88, 1, 1)
    via(cell, "Metal1", "TopMetal2", 8.25, 11.75 - RB_LENGTH - 0.41, 2, 2)
    box(cell, "TopMetal2", 0, 0, 9.5, 12.9 - RB_LENGTH)

    # cascode m2, drains on the stack strap
    mx, my = 104.5, y + 10
    device(cell, "nmosHV", {"w": "160u", "l": "0.45u", "ng": 40}, mx, my)
    for k in range(41):
        x = mx + 0.07 + 0.83 * k
        if k % 2 == 0:
            box(cell, "Metal1", x, y + 9.3, x + 0.16, my)
        else:
            box(cell, "Metal1", x - 0.065, my + 2.2, x + 0.225, my + 3.8)
            for j in range(4):
                box(cell, "Via1", x - 0.015, my + 2.3 + 0.41 * j, x + 0.175, my + 2.49 + 0.41 * j)
            box(cell, "Metal2", x - 0.065, my + 2.25, x + 0.225, my + 5.2)
    for k in range(40):
        x = mx + 0.34 + 0.83 * k
        box(cell, "GatPoly", x, my + 4.18, x + 0.45, my + 4.5)
        box(cell, "Cont", x + 0.145, my + 4.62, x + 0.305, my + 4.78)
    box(cell, "GatPoly", mx + 0.34, my + 4.5, mx + 33.16, my + 4.9)
    device(cell, "ptap1", {"w": "1u", "l": "4u"}, 138.6, my)
    via(cell, "Metal1", "Metal4", 139.1, my + 2, 2, 4)
    box(cell, "Metal4", 138.7, my + 1, 151, my + 3)
    box(cell, "Metal2", mx - 0.1, my + 5.2, mx + 33.6, my + 6.4)

    # cascode m3, sources down to the stack strap, drains up to the tank strap
    # drain stripes reach metal2 only near their top ends, which keeps tank capacitance down
    device(cell, "nmosHV", {"w": "160u", "l": "0.45u", "ng": 40}, mx, M3_Y)
    for k in range(41):
        x = mx + 0.07 + 0.83 * k
        if k % 2 == 0:
            box(cell, "Metal1", x - 0.065, my + 5.25, x + 0.225, my + 6.35)
            for j in range(2):
                box(cell, "Via1", x - 0.015, my + 5.35 + 0.41 * j, x + 0.175, my + 5.54 + 0.41 * j)
            box(cell, "Metal1", x, my + 6.35, x + 0.16, M3_Y)
        else:
            box(cell, "Metal1", x - 0.065, M3_Y + 2.2, x + 0.225, M3_Y + 3.8)
            for j in range(4):
                box(cell, "Via1", x - 0.015, M3_Y + 2.3 + 0.41 * j, x + 0.175, M3_Y + 2.49 + 0.41 * j)
            box(cell, "Metal2", x - 0.065, M3_Y + 2.25, x + 0.225, M3_Y + 5.2)
    for k in range(40):
        x = mx + 0.34 + 0.83 * k
        box(cell, "GatPoly", x, M3_Y + 4.18, x + 0.45, M3_Y + 4.5)
        box(cell, "Cont", x + 0.145, M3_Y + 4.62, x + 0.305, M3_Y + 4.78)
    box(cell, "GatPoly", mx + 0.34, M3_Y + 4.5, mx + 33.16, M3_Y + 4.9)
    device(cell, "ptap1", {"w": "1u", "l": "4u"}, 138.6, M3_Y)
    via(cell, "Metal1", "Metal4", 139.1, M3_Y + 2, 2, 4)
    box(cell, "Metal4", 138.7, M3_Y + 1, 151, M3_Y + 3)

    # m3 gate bar up to vdd
    box(cell, "Metal1", VDD_X - 0.6, M3_Y + 4.57, mx + 33.2, M3_Y + 4.83)
    via(cell, "Metal1", "Metal5", VDD_X, M3_Y + 4.7, 2, 2)
    box(cell, "Metal5", VDD_X - 1, M3_Y + 4.0, VDD_X + 1, HEIGHT)

    # tank strap
    box(cell, "Metal2", mx + 0.7, M3_Y + 5.2, mx + 32.8, M3_Y + 6.2)
    for x in [4, 12, 20, 28]:
        via(cell, "Metal2", "TopMetal2", mx + x, M3_Y + 5.7, 4, 2)
    box(cell, "TopMetal2", mx + 0.7, M3_Y + 4.2, WIDTH, M3_Y + 7.2)

    # vcas stack device
    xmd_x = 148.3
    device(cell, "nmosHV", {"w": "4u", "l": "0.45u", "ng": 1}, xmd_x, my)
    box(cell, "GatPoly", xmd_x + 0.34, my + 4.18, xmd_x + 0.79, my + 4.9)
    box(cell, "Cont", xmd_x + 0.485, my + 4.62, xmd_x + 0.645, my + 4.78)
    box(cell, "Metal1", xmd_x + 0.9, my + 3.9, xmd_x + 1.06, my + 4.83)
    box(cell, "Metal1", qd_x - 0.925, y + 1.01, xmd_x + 0.23, my + 0.3)
    device(cell, "ptap1", {"w": "1u", "l": "4u"}, 150.5, my)
    via(cell, "Metal1", "Metal4", 151, my + 2, 2, 4)

    # vcas gate bar and decoupling, the mim left of the bias leads
    box(cell, "Metal1", 97.6, my + 4.57, xmd_x + 1.06, my + 4.83)
    via(cell, "Metal1", "Metal3", 98, my + 4.7, 2, 2)
    box(cell, "Metal3", 97.5, my + 4.4, 99.5, HEIGHT)
    device(cell, "cmim", {"w": "36u", "l": "44.5u"}, 44.5, 57)
    via(cell, "Metal3", "TopMetal1", 98.5, 64, 2, 2)
    box(cell, "TopMetal1", 79.0, 63.0, 99.5, 65.0)
    box(cell, "Metal5", 50, 101, 75, 106.5)
    via(cell, "Metal4", "Metal5", 62.5, 106, 30, 2)

    # tank clamp, two base-collector diodes stacked toward the vdd strap
    for clamp_y in (CLAMP_Y, CLAMP_Y + 11):
        device(cell, "npn13G2", {"Nx": 4}, CLAMP_X, clamp_y)
        box(cell, "Metal1", CLAMP_X - 0.975, clamp_y - 3.6, CLAMP_X + 6.525, clamp_y - 1.02)
        box(cell, "Metal2", CLAMP_X - 0.925, clamp_y - 3.6, CLAMP_X + 6.475, clamp_y - 0.785)
        strap_vias(cell, "Metal1", "Metal2", CLAMP_X - 0.925, clamp_y - 3.55, CLAMP_X + 6.475, clamp_y - 2.3)

    # xclamp_t1's collector with xclamp_t2's base and emitter: clamp_mid
    box(cell, "Metal1", CLAMP_X - 0.925, CLAMP_Y + 1.02, CLAMP_X + 6.475, CLAMP_Y + 7.4)
    box(cell, "Metal1", CLAMP_X + 6.475, CLAMP_Y + 3.5, CLAMP_MID_X + 0.5, CLAMP_Y + 4.5)
    via(cell, "Metal1", "Metal3", CLAMP_MID_X, CLAMP_Y + 4, 2, 2)
    box(cell, "Metal3", CLAMP_MID_X - 0.5, CLAMP_Y - 9.8, CLAMP_MID_X + 0.5, CLAMP_Y + 4.5)

    # xclamp_t1's base and emitter from the tank strap, xclamp_t2's collector to vdd
    box(cell, "TopMetal2", CLAMP_X - 1.5, M3_Y + 5, CLAMP_X + 7, CLAMP_Y - 1.5)
    via(cell, "Metal2", "TopMetal2", CLAMP_X + 2.775, CLAMP_Y - 2.6, 6, 2)
    box(cell, "Metal1", CLAMP_X - 0.925, CLAMP_Y + 12.02, CLAMP_X + 6.475, CLAMP_Y + 16.5)
    via(cell, "Metal1", "Metal5", CLAMP_X + 2.775, CLAMP_Y + 15.2, 4, 2)
    box(cell, "Metal5", CLAMP_X - 0.5, CLAMP_Y + 14.2, CLAMP_X + 6, HEIGHT - 4)
    box(cell, "Metal5", VDD_X - 1, HEIGHT - 8, CLAMP_X + 6, HEIGHT - 4)
    device(cell, "ptap1", {"w": "1u", "l": "4u"}, CLAMP_X - 6, CLAMP_Y + 3)
    via(cell, "Metal1", "Metal4", CLAMP_X - 5.5, CLAMP_Y + 5, 2, 4)
    box(cell, "Metal4", CLAMP_X - 6, CLAMP_Y + 4, 153, CLAMP_Y + 6)

    # clamp balance mim and clamp_mid's dc bleed from the tank
    device(cell, "cmim", {"w": "3u", "l": "3u"}, CLAMP_MID_X - 1.5, CLAMP_Y - 7.5)
    top_vias(cell, CLAMP_MID_X, CLAMP_Y - 6, 1, 1)
    box(cell, "TopMetal2", CLAMP_MID_X - 2, M3_Y + 5, CLAMP_MID_X + 6.3, CLAMP_Y - 3.8)
    box(cell, "Metal5", CLAMP_MID_X - 1, CLAMP_Y - 9.8, CLAMP_MID_X + 1, CLAMP_Y - 8.0)
    via(cell, "Metal3", "Metal5", CLAMP_MID_X, CLAMP_Y - 9.0, 2, 2)
    device(cell, "rppd", {"w": "0.5u", "l": "23u", "b": 1}, CLAMP_MID_X + 2.5, CLAMP_Y - 9.3)
    box(cell, "Metal1", CLAMP_MID_X - 0.5, CLAMP_Y - 9.73, CLAMP_MID_X + 2.98, CLAMP_Y - 9.43)
    via(cell, "Metal1", "Metal3", CLAMP_MID_X, CLAMP_Y - 9.58, 2, 2)
    box(cell, "Metal1", CLAMP_MID_X + 3.2, CLAMP_Y - 11.3, CLAMP_MID_X + 3.66, CLAMP_Y - 9.45)
    via(cell, "Metal1", "TopMetal2", CLAMP_MID_X + 3.43, CLAMP_Y - 11.0, 2, 2)

    # clamp_mid's second bleed, to vdd, turned over so that its heads meet the vdd strap
    device(cell, "rppd", {"w": "0.5u", "l": "23u", "b": 1}, CLAMP_MID_X + 9.5, CLAMP_Y + 15, rotation=2)
    box(cell, "Metal3", CLAMP_MID_X - 0.5, CLAMP_Y + 4.0, CLAMP_MID_X + 0.5, CLAMP_Y + 15.6)
    via(cell, "Metal1", "Metal3", CLAMP_MID_X, CLAMP_Y + 15.3, 2, 2)
    box(cell, "Metal1", CLAMP_MID_X - 0.35, CLAMP_Y + 15.13, CLAMP_MID_X + 8.8, CLAMP_Y + 15.45)
    box(cell, "Metal1", CLAMP_MID_X + 9.02, CLAMP_Y + 15.13, CLAMP_MID_X + 9.48, CLAMP_Y + 16.3)
    via(cell, "Metal1", "Metal5", CLAMP_MID_X + 9.25, CLAMP_Y + 16.0, 2, 2)
    box(cell, "Metal5", CLAMP_MID_X + 8.75, CLAMP_Y + 15.3, CLAMP_MID_X + 9.75, HEIGHT - 4)
    box(cell, "Metal5", CLAMP_X + 6, HEIGHT - 8, CLAMP_MID_X + 9.75, HEIGHT - 4)

    # tank tap capacitors
    # c1 and c2 hold their right edges, so either can grow to 32 um toward m2 without moving the tap
    device(cell, "cmim", {"w": f"{C1_SIDE}u", "l": f"{C1_SIDE}u"}, CAP_RIGHT - C1_SIDE, 55.5)
    top_vias(cell, CAP_RIGHT - 6, M3_Y + 5.7, 4, 1)
    device(cell, "cmim", {"w": f"{C2_SIDE}u", "l": f"{C2_SIDE}u"}, CAP_RIGHT - C2_SIDE, 51.5 - C2_SIDE)
    via(cell, "Metal1", "TopMetal1", CAP_RIGHT + 3.5, 53.0, 2, 2)
    box(cell, "Metal5", CAP_RIGHT - 1, 52.6, CAP_RIGHT + 4.5, 55.5)
    box(cell, "TopMetal1", CAP_RIGHT - 2, 50.0, CAP_RIGHT + 4.4, 53.8)

    # tap bleed and c2 ground
    device(cell, "rppd", {"w": "0.5u", "l": "29u"}, CAP_RIGHT + 2.5, 23)
    box(cell, "Metal1", CAP_RIGHT + 2.52, 52.13, CAP_RIGHT + 3.5, 53.6)
    via(cell, "Metal1", "Metal4", CAP_RIGHT + 2.75, 22.72, 2, 2)
    box(cell, "Metal4", CAP_RIGHT + 2.2, 0, CAP_RIGHT + 3.3, 41.5)
    via(cell, "Metal4", "Metal5", CAP_RIGHT + 2.75, 40, 2, 2)
    box(cell, "Metal5", CAP_RIGHT, 38.5, CAP_RIGHT + 3.7, 41.5)

    # output switch s_hg
    # rfout reaches metal2 only near the source ends, which keeps the open switch's tap coupling low
    sx, sy = CAP_RIGHT + 5.5, 47.5
    device(cell, "nmos", {"w": "100u", "l": "0.13u", "ng": 20}, sx, sy)
    for k in range(21):
        x = sx + 0.15 + 0.51 * k
        if k % 2 == 0:
            box(cell, "Metal1", x - 0.105, sy + 0.2, x + 0.105, sy + 1.8)
            for j in range(4):
                box(cell, "Via1", x - 0.095, sy + 0.3 + 0.41 * j, x + 0.095, sy + 0.49 + 0.41 * j)
            box(cell, "Metal2", x - 0.145, sy - 1.6, x + 0.145, sy + 1.75)
        else:
            box(cell, "Metal1", x - 0.08, sy + 4.9, x + 0.08, sy + 5.65)
    for k in range(20):
        x = sx + 0.34 + 0.51 * k
        box(cell, "GatPoly", x, sy - 0.4, x + 0.13, sy - 0.18)
        box(cell, "Cont", x - 0.015, sy - 0.68, x + 0.145, sy - 0.52)
    box(cell, "GatPoly", sx + 0.25, sy - 0.8, sx + 10.25, sy - 0.4)
    box(cell, "Metal1", sx + 0.2, sy - 0.73, sx + 11.9, sy - 0.47)
    box(cell, "Metal1", CAP_RIGHT + 2.5, sy + 5.6, sx + 10.0, sy + 6.1)
    box(cell, "Metal2", sx + 0.1, sy - 1.6, sx + 10.4, sy - 1.0)
    via(cell, "Metal2", "TopMetal2", sx + 4, sy - 1.3, 2, 2)
    box(cell, "TopMetal2", sx + 2, 0, sx + 6, sy - 0.3)
    device(cell, "ptap1", {"w": "10.5u", "l": "1u"}, sx, sy - 3.2)
    via(cell, "Metal1", "Metal4", sx + 9.5, sy - 2.7, 4, 1)
    box(cell, "Metal4", sx + 8.5, sy - 3.1, WIDTH - 0.5, sy - 2.3)

    # s_hg gate resistor
    gx = sx + 12.5
    device(cell, "rppd", {"w": "0.5u", "l": "19u"}, gx, 61)
    via(cell, "Metal1", "Metal3", sx + 11.5, sy - 0.6, 2, 2)
    via(cell, "Metal1", "Metal3", gx + 0.25, 60.72, 2, 2)
    box(cell, "Metal3", sx + 11.15, sy - 0.9, gx + 0.6, 60.9)
    via(cell, "Metal1", "Metal3", gx + 0.25, 80.28, 2, 2)
    box(cell, "Metal3", gx - 0.75, 80.0, gx + 1.25, HEIGHT)

    # vss rails and risers
    for x1, y1, x2, y2 in [(0, 0, WIDTH, 4), (0, HEIGHT - 4, WIDTH, HEIGHT), (21, 0, 27, HEIGHT),
                           (150.5, 0, 153, HEIGHT), (WIDTH - 4.5, 0, WIDTH - 0.5, HEIGHT)]:
        box(cell, "Metal4", x1, y1, x2, y2)
    box(cell, "Metal4", 152, y + 2.2, 158, y + 3.0)

    edge = HEIGHT - 4
    middle = (col_left + col_right) / 2
    pins = {
        "base": [("TopMetal2", db.DBox(0, 20.5, 18, 36.8))],
        # le lands mid-strap, so no unit has more than half the strap in series with it
        "emit": [("TopMetal2", db.DBox(middle - 3, y - 3, middle + 3, y + 3))],
        "base_in": [("TopMetal2", db.DBox(0, 0, 9.5, 8))],
        "tank": [("TopMetal2", db.DBox(WIDTH - 6, M3_Y + 4.2, WIDTH, M3_Y + 7.2))],
        "vdd": [("Metal5", db.DBox(VDD_X - 1, edge, VDD_X + 1, HEIGHT))],
        "rfout": [("TopMetal2", db.DBox(sx + 2, 0, sx + 6, 4))],
        "on": [("Metal3", db.DBox(gx - 0.75, edge, gx + 1.25, HEIGHT))],
        "iref": [("Metal3", db.DBox(80.6, edge, 82.6, HEIGHT))],
        "ccol": [("Metal3", db.DBox(94.15, edge, 96.15, HEIGHT))],
        "vcas": [("Metal3", db.DBox(97.5, edge, 99.5, HEIGHT))],
        "vss": [("Metal4", db.DBox(0, 0, WIDTH, 4)), ("Metal4", db.DBox(0, edge, WIDTH, HEIGHT))],
    }
    return cell, pins
