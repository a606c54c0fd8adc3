import klayout.db as db

# drawing layers, from the kit's DRC deck (rule_decks/layers_def.drc). this table is kept
# apart from the checker's, so that a wrong layer number there fails the tests
LAYERS = {
    "Activ": (1, 0),
    "Cont": (6, 0),
    "Metal1": (8, 0),
    "Metal2": (10, 0),
    "pSD": (14, 0),
    "IND": (27, 0),
    "Metal3": (30, 0),
    "NWell": (31, 0),
    "Metal4": (50, 0),
    "Metal5": (67, 0),
    "TopMetal2": (134, 0),
}

# layer: minimum width, wide spacing, wide threshold, in um
METALS = {
    "Metal1": (0.16, 0.22, 0.3),
    "Metal2": (0.2, 0.24, 0.39),
    "Metal3": (0.2, 0.24, 0.39),
    "Metal4": (0.2, 0.24, 0.39),
    "Metal5": (0.2, 0.24, 0.39),
}


def write(path, shapes):
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("rulecheck_case")
    for layer, boxes in shapes.items():
        index = layout.layer(*LAYERS[layer])
        for box in boxes:
            top.shapes(index).insert(db.DBox(*box))
    layout.write(str(path))


def tie_and_nmos():
    return {
        "Activ": [(0, 0, 2, 2), (4, 0, 8, 2)],
        "pSD": [(-0.2, -0.2, 2.2, 2.2)],
        "Cont": [(0.92, 0.92, 1.08, 1.08)],
    }


def add(shapes, layer, *boxes):
    shapes.setdefault(layer, []).extend(boxes)
    return shapes


# latch-up

def lu_b_pass(path):
    shapes = tie_and_nmos()
    add(shapes, "Activ", (4, 0, 18, 2), (14.5, 14.5, 15.5, 15.5))

    # N+ in NWell and uncontacted p+ are neither N+ in PWell nor ties
    add(shapes, "Activ", (60, 0, 64, 2), (80, 0, 82, 2))
    add(shapes, "NWell", (58, -2, 66, 4))
    add(shapes, "pSD", (79.8, -0.2, 82.2, 2.2))
    write(path, shapes)


def lu_b_break(path):
    # the far end would be within reach of the p+ at x = 26 if it had a contact
    shapes = tie_and_nmos()
    add(shapes, "Activ", (4, 0, 25, 2), (26, 0, 28, 2))
    add(shapes, "pSD", (25.8, -0.2, 28.2, 2.2))
    write(path, shapes)


def lu_b_corner_break(path):
    # far corner 20.78 um from the tie corner at 22.5 degrees, where an octagon sized
    # around the 20 um circle (as the kit deck does) still reaches
    shapes = tie_and_nmos()
    add(shapes, "Activ", (20.2, 9.0, 21.2, 9.95))
    write(path, shapes)


def lu_b_untied(path):
    write(path, {"Activ": [(0, 0, 2, 2), (4, 0, 8, 2)], "pSD": [(-0.2, -0.2, 2.2, 2.2)]})


# wide metal, M1.e and Mn.e

def wide_e_pass(path, layer):
    narrow, spacing, threshold = METALS[layer]
    close = spacing - 0.02
    shapes = tie_and_nmos()
    add(shapes, layer,
        (0, 10, 10, 11),
        (2, 11 + spacing, 7, 11 + spacing + narrow),
        (2, 10 - close - narrow, 3, 10 - close),
        (0, 20, 10, 20 + threshold),
        (2, 20 + threshold + close, 7, 20 + threshold + close + narrow))
    write(path, shapes)


def wide_e_break(path, layer):
    narrow, spacing, threshold = METALS[layer]
    close = spacing - 0.02
    shapes = tie_and_nmos()
    add(shapes, layer, (0, 10, 10, 11), (2, 11 + close, 7, 11 + close + narrow))
    write(path, shapes)


def wide_e_notch_break(path, layer):
    narrow, spacing, threshold = METALS[layer]
    close = spacing - 0.02
    shapes = tie_and_nmos()
    add(shapes, layer, (0, 30, 2 + close, 31), (0, 30, 1, 36), (1 + close, 30, 2 + close, 36))
    write(path, shapes)


# wide metal, M1.f and Mn.f

def wide_f_pass(path, layer):
    shapes = tie_and_nmos()
    add(shapes, layer,
        (0, 50, 12, 70),
        (12.6, 52, 13.6, 67),
        (-1.5, 55, -0.5, 65),
        (30, 50, 40, 70),
        (40.5, 52, 41.5, 67))
    write(path, shapes)


def wide_f_break(path, layer):
    shapes = tie_and_nmos()
    add(shapes, layer, (0, 50, 12, 70), (12.5, 52, 13.5, 67))
    write(path, shapes)


# wide metal, TM2.bR

def topmetal2_pass(path):
    shapes = tie_and_nmos()
    add(shapes, "TopMetal2",
        (0, 100, 60, 106),
        (5, 111, 60, 113),
        (5, 94, 55, 96),
        (100, 100, 160, 106),
        (105, 110, 160, 112))
    add(shapes, "IND", (99, 99, 161, 107))
    write(path, shapes)


def topmetal2_break(path):
    shapes = tie_and_nmos()
    add(shapes, "TopMetal2", (0, 100, 60, 106), (5, 110, 60, 112))
    write(path, shapes)


def metal_only(path):
    write(path, {"Metal1": [(0, 0, 10, 1)]})


def unrelated_layer(path):
    layout = db.Layout()
    top = layout.create_cell("rulecheck_case")
    top.shapes(layout.layer(255, 0)).insert(db.DBox(0, 0, 1, 1))
    layout.write(str(path))


def no_top_cell(path):
    db.Layout().write(str(path))


# name: (draw function, kit rule it breaks or None)
CASES = {
    "lu_b_pass": (lu_b_pass, None),
    "lu_b_break": (lu_b_break, "LU.b"),
    "lu_b_corner_break": (lu_b_corner_break, "LU.b"),
    "lu_b_untied": (lu_b_untied, "LU.b"),
    "topmetal2_pass": (topmetal2_pass, None),
    "topmetal2_break": (topmetal2_break, "TM2.bR"),
}
for layer in METALS:
    rule = "M" + layer[-1]
    CASES.update({
        f"{layer}_e_pass": (lambda path, layer=layer: wide_e_pass(path, layer), None),
        f"{layer}_e_break": (lambda path, layer=layer: wide_e_break(path, layer), rule + ".e"),
        f"{layer}_e_notch_break": (lambda path, layer=layer: wide_e_notch_break(path, layer), rule + ".e"),
        f"{layer}_f_pass": (lambda path, layer=layer: wide_f_pass(path, layer), None),
        f"{layer}_f_break": (lambda path, layer=layer: wide_f_break(path, layer), rule + ".f"),
    })

# name: draw function of a layout the check cannot run on
UNCHECKABLE = {
    "metal_only": metal_only,
    "unrelated_layer": unrelated_layer,
    "no_top_cell": no_top_cell,
}
