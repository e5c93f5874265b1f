#!/usr/bin/env python3
# Small GDS cases for tools/rule_margins.py, written into the folder given
import os
import sys

import klayout.db as db

ACTIV = (1, 0)
CONT = (6, 0)
PSD = (14, 0)
METAL1 = (8, 0)
METAL2 = (10, 0)
METAL3 = (30, 0)
VIA1 = (19, 0)
TOPMETAL2 = (134, 0)
LABEL = 25


def write(folder, name, shapes, labels=()):
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, (left, bottom, right, top) in shapes:
        index = layout.layer(*layer)
        cell.shapes(index).insert(db.DBox(left, bottom, right, top))
    for layer, text, x, y in labels:
        index = layout.layer(layer[0], LABEL)
        cell.shapes(index).insert(db.DText(text, x, y))
    layout.write(os.path.join(folder, name + ".gds"))


def tie(left, bottom, right, top):
    inset = 0.2
    return [(ACTIV, (left, bottom, right, top)), (PSD, (left - 0.1, bottom - 0.1, right + 0.1, top + 0.1)),
            (CONT, (left + inset, bottom + inset, left + inset + 0.16, bottom + inset + 0.16))]


def n_plus(left, bottom, right, top):
    return [(ACTIV, (left, bottom, right, top))]


def main(folder):
    os.makedirs(folder, exist_ok=True)

    # N+ square from x = 0 to 1, tie to its right: the far side is the gap plus 1 um away
    write(folder, "tie_19p9", n_plus(0, 0, 1, 1) + tie(19.9, -1, 21.9, 2))
    write(folder, "tie_20p1", n_plus(0, 0, 1, 1) + tie(20.1, -1, 22.1, 2))

    # a tie whose Activ holds no contact is no tie
    write(folder, "tie_uncontacted", n_plus(0, 0, 1, 1) + [(ACTIV, (5, 0, 6, 1)), (PSD, (4.9, -0.1, 6.1, 1.1))])

    # 40 um strip with a tie 1 um past its top end: its bottom end is 41 um away
    write(folder, "strip_40", n_plus(0, 0, 0.5, 40) + tie(-1, 41, 1.5, 43))

    # two N+ squares whose far sides are 2 and 19 um from one tie, in both orders
    write(folder, "tie_two_near_first", n_plus(15, 0, 16, 1) + n_plus(-2, 0, -1, 1) + tie(17, -1, 19, 2))
    write(folder, "tie_two_far_first", n_plus(-2, 0, -1, 1) + n_plus(15, 0, 16, 1) + tie(17, -1, 19, 2))

    # Metal1 and Metal2 lines beside a 1 um wide line over a 5 um run
    for space in (0.21, 0.22):
        write(folder, "m1_wide_%s" % str(space).replace(".", "p"),
              [(METAL1, (0, 0, 1, 5)), (METAL1, (1 + space, 0, 1.2 + space, 5))])
    for space in (0.23, 0.24):
        write(folder, "m2_wide_%s" % str(space).replace(".", "p"),
              [(METAL2, (0, 0, 1, 5)), (METAL2, (1 + space, 0, 1.2 + space, 5))])

    # narrow lines at 0.19 um: held to the plain rule only
    write(folder, "m1_narrow", [(METAL1, (0, 0, 0.2, 5)), (METAL1, (0.39, 0, 0.59, 5))])

    # 12 um square beside a line over a 12 um run
    for space in (0.5, 0.6):
        write(folder, "m1_very_wide_%s" % str(space).replace(".", "p"),
              [(METAL1, (0, 0, 12, 12)), (METAL1, (12 + space, 0, 12.5 + space, 12))])

    # 6 um TopMetal2 line beside another over a 60 um run
    for space in (4.9, 5.0):
        write(folder, "tm2_wide_%s" % str(space).replace(".", "p"),
              [(TOPMETAL2, (0, 0, 6, 60)), (TOPMETAL2, (6 + space, 0, 8 + space, 60))])

    # neighbours at 0.25 and 0.30 um on each side of a wide line, in both orders
    write(folder, "m1_two_near_left", [(METAL1, (0, 0, 1, 5)), (METAL1, (-0.45, 0, -0.25, 5)),
                                       (METAL1, (1.3, 0, 1.5, 5))])
    write(folder, "m1_two_near_right", [(METAL1, (0, 0, 1, 5)), (METAL1, (-0.5, 0, -0.3, 5)),
                                        (METAL1, (1.25, 0, 1.45, 5))])

    # a short run of 0.8 um beside a wide line is not held to the wide rule
    write(folder, "m1_short_run", [(METAL1, (0, 0, 1, 5)), (METAL1, (1.2, 0, 1.4, 0.8))])

    # Straps: a Metal2 line 2 um wide and 50 um long, labelled on Metal1 and
    # reached through Via1, so the net is found by connectivity
    feed = [(METAL1, (-2, 0.5, 0.5, 1.5)), (VIA1, (0.1, 0.9, 0.3, 1.1)), (METAL2, (0, 0, 50, 2))]
    write(folder, "strap_2um", feed, [(METAL1, "vx", -1.5, 1.0)])

    # the same line with 0.5 um taps under it: the bar sets the width
    taps = [(METAL2, (x, -3, x + 0.5, 0)) for x in (5, 15, 25, 35, 45)]
    write(folder, "strap_taps", feed + taps, [(METAL1, "vx", -1.5, 1.0)])

    # necks of 1.2 and 1.0 um in a 2 um line, in both orders
    def necked(first, second):
        return [(METAL1, (-2, 0.5, 0.5, 1.5)), (VIA1, (0.1, 0.9, 0.3, 1.1)),
                (METAL2, (0, 0, 10, 2)), (METAL2, (10, 0, 12, first)), (METAL2, (12, 0, 30, 2)),
                (METAL2, (30, 0, 32, second)), (METAL2, (32, 0, 50, 2))]
    write(folder, "strap_necks_wide_first", necked(1.2, 1.0), [(METAL1, "vx", -1.5, 1.0)])
    write(folder, "strap_necks_narrow_first", necked(1.0, 1.2), [(METAL1, "vx", -1.5, 1.0)])

    # an upright TopMetal2 strap 6 um wide, labelled on itself
    write(folder, "strap_upright", [(TOPMETAL2, (0, 0, 6, 60))], [(TOPMETAL2, "vy", 3, 30)])

    # Metal1 written as 9/0: Via1 has no metal below it
    write(folder, "metal1_misnumbered", [((9, 0), (-2, 0.5, 0.5, 1.5)), (VIA1, (0.1, 0.9, 0.3, 1.1)),
                                         (METAL2, (0, 0, 50, 2))])
    # Metal2 written as 11/0 under a Metal2 label: no Metal2 at all
    write(folder, "metal2_absent", [((11, 0), (0, 0, 50, 2))], [(METAL2, "vx", 1, 1)])

    with open(os.path.join(folder, "garbled.gds"), "w") as handle:
        handle.write("this is not a GDS stream\n")


if __name__ == "__main__":
    main(sys.argv[1])
