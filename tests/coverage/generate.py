# ---------------------------------------------------------------------------
# generate.py   single-fault patches of the gain-code and loopback path
# ---------------------------------------------------------------------------
"""Writes one patch a fault into tests/coverage/ from the circuit as it is.

Run from the project's root: python3 tests/coverage/generate.py
"""

import difflib
import pathlib
import re

ROOT = pathlib.Path(__file__).resolve().parents[2]
HERE = pathlib.Path(__file__).resolve().parent


# Edits
def set_node(device, position, node):
    """Connect terminal `position` (1 = first after the name) of `device` to `node`."""
    def edit(lines):
        for index, line in enumerate(lines):
            tokens = list(re.finditer(r"\S+", line))
            if tokens and tokens[0].group() == device:
                start, end = tokens[position].span()
                lines[index] = line[:start] + node + line[end:]
                return
        raise SystemExit(f"generate: no device {device}")
    return edit


def set_gates(devices, node):
    """Tie the gate of each of `devices` to `node`."""
    def edit(lines):
        for device in devices:
            set_node(device, 2, node)(lines)
    return edit


def stuck(net, level, drivers):
    """Cut `net` from its drivers and tie it to `level` (vdd or vss)."""
    def edit(lines):
        for driver in drivers:
            set_node(driver, 1, net + "_cut")(lines)
        last = max(i for i, line in enumerate(lines) if line.split() and line.split()[0] in drivers)
        lines.insert(last + 1, f"vstuck_{net} {net} {level} 0\n")
    return edit


# Faults
# name: (file, edit, description)
FAULTS = {
    "shunt1_open":     ("spice/quad.sp", set_node("xm1", 2, "vdd"),
                        "the middle-code shunt switch never closes, so code 1 has the top code's gain"),
    "shunt1_closed":   ("spice/quad.sp", set_node("xm1", 2, "vss"),
                        "the middle-code shunt switch is always closed, so the top code has the middle code's gain"),
    "shunt0_open":     ("spice/quad.sp", set_node("xm0", 2, "vdd"),
                        "the low-code shunt switch never closes, so code 0 has the middle code's gain"),
    "shunt0_closed":   ("spice/quad.sp", set_node("xm0", 2, "vss"),
                        "the low-code shunt switch is always closed, so codes 2 and 1 have the low code's gain"),
    "sel0b_stuck0":    ("spice/quad.sp", stuck("sel0b", "vss", ["xg0n", "xg0p"]),
                        "the quad's low-code select is stuck low, so its shunt is closed at every code"),
    "sel0b_stuck1":    ("spice/quad.sp", stuck("sel0b", "vdd", ["xg0n", "xg0p"]),
                        "the quad's low-code select is stuck high, so code 0 keeps the top code's load"),
    "sel1b_stuck0":    ("spice/quad.sp", stuck("sel1b", "vss", ["xn1a", "xp1a", "xp1b"]),
                        "the quad's middle-code select is stuck low, so its shunt is closed at every code"),
    "sel1b_stuck1":    ("spice/quad.sp", stuck("sel1b", "vdd", ["xn1a", "xp1a", "xp1b"]),
                        "the quad's middle-code select is stuck high, so code 1 keeps the top code's load"),
    "select0_stuck0":  ("spice/atten.sp", stuck("select0", "vss", ["xselect0_n", "xselect0_p"]),
                        "the low-code pass switch select is stuck low, so its tap never reaches the RF pins"),
    "select0_stuck1":  ("spice/atten.sp", stuck("select0", "vdd", ["xselect0_n", "xselect0_p"]),
                        "the low-code pass switch select is stuck high, so its tap is always on the RF pins"),
    "select1_stuck0":  ("spice/atten.sp", stuck("select1", "vss", ["xselect1_n", "xselect1_p"]),
                        "the middle-code pass switch select is stuck low"),
    "select1_stuck1":  ("spice/atten.sp", stuck("select1", "vdd", ["xselect1_n", "xselect1_p"]),
                        "the middle-code pass switch select is stuck high"),
    "select2_stuck0":  ("spice/atten.sp", stuck("select2", "vss", ["xselect2_n", "xselect2_p"]),
                        "the top-code pass switch select is stuck low"),
    "select2_stuck1":  ("spice/atten.sp", stuck("select2", "vdd", ["xselect2_n", "xselect2_p"]),
                        "the top-code pass switch select is stuck high"),
    "pass0_open":      ("spice/atten.sp", set_gates(("xpass0_p", "xpass0_n"), "vss"),
                        "both low-code pass switches are stuck open"),
    "pass1_open":      ("spice/atten.sp", set_gates(("xpass1_p", "xpass1_n"), "vss"),
                        "both middle-code pass switches are stuck open"),
    "pass2_open":      ("spice/atten.sp", set_gates(("xpass2_p", "xpass2_n"), "vss"),
                        "both top-code pass switches are stuck open"),
    "tap0_open":       ("spice/atten.sp", set_node("xpass0_p", 3, "tap0_open"),
                        "the low-code tap of the rfp string is open, so only rfn gets the tone"),
    "tap1_open":       ("spice/atten.sp", set_node("xpass1_p", 3, "tap1_open"),
                        "the middle-code tap of the rfp string is open"),
    "tap2_open":       ("spice/atten.sp", set_node("xpass2_p", 3, "tap2_open"),
                        "the top-code tap of the rfp string is open"),
    "pad_stuck0":      ("spice/atten.sp", set_gates(("xpad_b_n", "xpad_b_p"), "vss"),
                        "the pad's control is stuck low, so the weakened strobe sees the full tone"),
    "pad_stuck1":      ("spice/atten.sp", set_gates(("xpad_b_n", "xpad_b_p"), "vdd"),
                        "the pad's control is stuck high, so the own-level strobe sees the weakened tone"),
    "preamp_dead":     ("spice/det.sp", set_node("xtail_main", 2, "vss"),
                        "the detector preamp's tail is off, so the preamp gives no gain"),
    "arm_reference_off": ("spice/det.sp", set_node("xarm_in_reference", 2, "vdd"),
                        "the StrongARM's reference-side input device is cut off, so the comparator takes one decision at every strobe"),
    "arm_hold_off":    ("spice/det.sp", set_node("xarm_in_hold", 2, "vdd"),
                        "the StrongARM's hold-side input device is cut off, so the comparator takes the other decision at every strobe"),
}


def main():
    for old in HERE.glob("*.patch"):
        old.unlink()
    for name, (path, edit, description) in FAULTS.items():
        before = (ROOT / path).read_text().splitlines(keepends=True)
        after = list(before)
        edit(after)
        if after == before:
            raise SystemExit(f"generate: {name} changes nothing")
        diff = difflib.unified_diff(before, after, "a/" + path, "b/" + path)
        header = (f"Deliberate test bug: {description}.\n"
                  f"Single fault {name} of the self-test coverage run (make coverage),\n"
                  "generated by tests/coverage/generate.py.\n\n")
        (HERE / f"{name}.patch").write_text(header + "".join(diff))
    print(f"generate: {len(FAULTS)} patches")


if __name__ == "__main__":
    main()
