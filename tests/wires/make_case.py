# Synthetic layouts for the terminal wire tests

import argparse

import klayout.db as db

layers = {
    "GatPoly": (5, 0), "Cont": (6, 0), "Metal1": (8, 0), "Metal1.pin": (8, 2), "Via1": (19, 0),
    "Metal2": (10, 0), "Metal2.text": (10, 25), "TEXT": (63, 0),
}


def box(cell, layout, name, left, bottom, right, top):
    cell.shapes(layout.layer(*layers[name])).insert(db.DBox(left, bottom, right, top))


# Draw a stand-in transistor with three Metal1 bars, each a labelled pin
def transistor(layout, labels="CBE"):
    cell = layout.create_cell("npn13G2")
    bars = {"C": (1.0, 1.2), "B": (-1.2, -1.0), "E": (-0.1, 0.1)}
    for terminal, (bottom, top) in bars.items():
        box(cell, layout, "Metal1", -0.5, bottom, 0.5, top)
        box(cell, layout, "Metal1.pin", -0.5, bottom, 0.5, top)
        if terminal in labels:
            text = db.DText(terminal, db.DTrans(0, (bottom + top) / 2))
            cell.shapes(layout.layer(*layers["TEXT"])).insert(text)
    return cell


def place(top, cell, name, x, y):
    instance = top.insert(db.DCellInstArray(cell.cell_index(), db.DTrans(x, y)))
    instance.set_property(61, name)


# Draw a device contact: a poly head with one Cont under Metal1
def contact(top, layout, x, y):
    box(top, layout, "GatPoly", x - 0.2, y - 0.2, x + 0.2, y + 0.2)
    box(top, layout, "Cont", x - 0.08, y - 0.08, x + 0.08, y + 0.08)
    box(top, layout, "Metal1", x - 0.1, y - 0.1, x + 0.1, y + 0.1)


# C: 10 um of Metal1, 0.2 um wide, to a contact
def collector_straight(top, layout):
    box(top, layout, "Metal1", 0.5, 1.0, 10.7, 1.2)
    contact(top, layout, 10.5, 1.1)


# C: 4.6 um right and 4.8 um up, 0.2 um wide, to a contact
def collector_bent(top, layout):
    box(top, layout, "Metal1", 0.5, 1.0, 5.2, 1.2)
    box(top, layout, "Metal1", 5.0, 1.2, 5.2, 6.2)
    contact(top, layout, 5.1, 6.0)


# B: 1.8 um of Metal1 0.5 um wide, two Via1 cuts, 20 um of Metal2 0.5 um wide to a port
# With a gap, both wires are 1.4 um wide and the cuts stand gap um apart.
def base(top, layout, gap=None):
    half = 0.25 if gap is None else 0.7
    inner = 0.025 if gap is None else gap / 2
    box(top, layout, "Metal1", -half, -3.25, half, -1.2)
    box(top, layout, "Via1", -inner - 0.19, -3.095, -inner, -2.905)
    box(top, layout, "Via1", inner, -3.095, inner + 0.19, -2.905)
    box(top, layout, "Metal2", -half, -3.25, 20.0 + half, -2.75)
    top.shapes(layout.layer(*layers["Metal2.text"])).insert(db.DText("pb", db.DTrans(20.0, -3.0)))


# E: Metal1 0.2 um wide to a contact on each side, left and right um away
def emitter(top, layout, left, right):
    box(top, layout, "Metal1", -0.7 - left, -0.1, -0.5, 0.1)
    contact(top, layout, -0.5 - left, 0.0)
    box(top, layout, "Metal1", 0.5, -0.1, 0.7 + right, 0.1)
    contact(top, layout, 0.5 + right, 0.0)


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("case", choices=["basic", "bent", "nonpn", "nolabel", "dangling", "pair"])
    parser.add_argument("output")
    parser.add_argument("--left", type=float, default=4.0)
    parser.add_argument("--right", type=float, default=4.1)
    parser.add_argument("--gap", type=float, default=None)
    arguments = parser.parse_args()

    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("tank")
    case = arguments.case
    if case != "nonpn":
        cell = transistor(layout, "CE" if case == "nolabel" else "CBE")
        place(top, cell, "Q1", 0.0, 0.0)
    if case == "bent":
        collector_bent(top, layout)
    else:
        collector_straight(top, layout)
    base(top, layout, arguments.gap)
    if case == "dangling":
        box(top, layout, "Metal1", -5.0, -0.1, -0.5, 0.1)
    elif case == "pair":
        # Join the emitter to a second transistor 2 um to its left, and that one to a contact
        place(top, cell, "Q2", -3.0, 0.0)
        box(top, layout, "Metal1", -2.5, -0.1, -0.5, 0.1)
        box(top, layout, "Metal1", -8.2, -0.1, -3.5, 0.1)
        contact(top, layout, -8.0, 0.0)
        box(top, layout, "Metal1", -3.0, -3.25, -2.5, -1.2)
        box(top, layout, "Metal1", -3.0, -3.25, -0.25, -2.75)
        box(top, layout, "Metal1", -3.5, 1.0, -2.5, 1.2)
        box(top, layout, "Metal1", -3.5, 1.2, -3.3, 3.0)
        contact(top, layout, -3.4, 2.8)
    else:
        emitter(top, layout, arguments.left, arguments.right)
    layout.write(arguments.output)


if __name__ == "__main__":
    main()
