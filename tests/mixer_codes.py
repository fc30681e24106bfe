# ------------------------------------------------------------------------------
# mixer_codes.py   mixer pin levels of known codes, worked by hand
# ------------------------------------------------------------------------------

# code: quad1, quad0, t1 to t7, coarse bits 0 and 1, fine bits 0 and 1, w5
# The weight is code[5:0], reflected in odd quadrants. Below 32, segments 0 to 5
# use the coarse set and 6 and 7 the fine one, and a set sits at 00 before its
# first segment and at 11 after its last. From 32, w5 is 1 and every other line
# is the complement of its level at 63 - w.
KNOWN = {
    0:   (0, 0, "0000000", (0, 0), (0, 0), 0),     # weight 0
    1:   (0, 0, "0000000", (1, 0), (0, 0), 0),     # weight 1
    30:  (0, 0, "1111111", (1, 1), (0, 1), 0),     # weight 30, segment 7, low 10
    31:  (0, 0, "1111111", (1, 1), (1, 1), 0),     # weight 31
    32:  (0, 0, "0000000", (0, 0), (0, 0), 1),     # weight 32, mirror of 31
    33:  (0, 0, "0000000", (0, 0), (1, 0), 1),     # weight 33, mirror of 30
    62:  (0, 0, "1111111", (0, 1), (1, 1), 1),     # weight 62, mirror of 1
    63:  (0, 0, "1111111", (1, 1), (1, 1), 1),     # weight 63
    64:  (0, 1, "1111111", (1, 1), (1, 1), 1),     # weight 63 reflected
    75:  (0, 1, "0011111", (0, 0), (1, 1), 1),     # weight 11 reflected to 52, mirror of 11
    100: (0, 1, "1111110", (1, 1), (1, 1), 0),     # weight 36 reflected to 27, segment 6, low 11
    127: (0, 1, "0000000", (0, 0), (0, 0), 0),     # weight 0 reflected
    128: (1, 0, "0000000", (0, 0), (0, 0), 0),     # weight 0
    181: (1, 0, "0011111", (1, 0), (1, 1), 1),     # weight 53, mirror of 10
    200: (1, 1, "0011111", (1, 1), (1, 1), 1),     # weight 8 reflected to 55, mirror of 8
    255: (1, 1, "0000000", (0, 0), (0, 0), 0),     # weight 0 reflected
}


def known_pins(code):
    """Every mixer pin's level of a known code, by pin name."""
    quad1, quad0, thermometer, coarse, fine, w5 = KNOWN[code]
    units = {f"t{k}": int(level) for k, level in enumerate(thermometer, start=1)}
    units.update({"coarse0": coarse[0], "coarse1": coarse[1], "fine0": fine[0], "fine1": fine[1],
                  "w5": w5})
    pins = {"quad1": quad1, "quad0": quad0}
    pins.update(units)
    pins.update({f"{name}n": 1 - level for name, level in units.items()})
    return pins


def known_levels(code, names):
    pins = known_pins(code)
    return [pins[name] for name in names]
