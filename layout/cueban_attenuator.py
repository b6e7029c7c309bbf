import sys
from pathlib import Path

import gdstk

from cueban_core import Drawing, fet, head_contact, poly_resistor, resistors, via1_at

PITCH = 0.44  # gate pitch of the switches, 0.29 um of diffusion between gates
FINGER = 10.0
BUS = 2.5


# SWITCHES
def switch(d, x0, y0, fingers):
    """Fingers of 10 um with the gates joined below; odd columns strap up, even columns down."""
    columns = [x0 + 0.145 + i * PITCH for i in range(fingers + 1)]
    gates = [x + PITCH / 2 for x in columns[:-1]]
    right = columns[-1] + 0.145
    top = y0 + FINGER
    d.box("diff", x0, y0, right, top)
    d.box("nsdm", x0 - 0.125, y0 - 0.125, right + 0.125, top + 0.125)
    for x in gates:
        d.box("poly", x - 0.075, y0 - 0.53, x + 0.075, top + 0.13)
    d.gate_bar(gates, y0 - 0.53, y0 - 0.2, (y0 - 0.53, y0 - 0.2))

    # Each strap doubles on met2 only over the half nearer its bus, which carries most of the current,
    # so that no met2 of one net runs beside met2 of the other.
    middle = y0 + FINGER / 2
    for i, x in enumerate(columns):
        d.cuts("licon", x - 0.085, y0 + 0.08, x + 0.085, top - 0.08, 0.17, 0.17)
        d.box("li", x - 0.085, y0, x + 0.085, top)
        low, high = (y0, top + 0.7) if i % 2 else (y0 - 1.3, top)
        d.strap(x, low, high, width=0.26, mcon=(y0 + 0.06, top - 0.06))
        low, high = (middle + 0.1, high) if i % 2 else (low, middle - 0.1)
        d.cuts("via1", x - 0.075, max(low, y0) + 0.1, x + 0.075, min(high, top) - 0.1, 0.15, 0.17)
        d.box("met2", x - 0.13, low, x + 0.13, high)

    # gate contact left of the fingers
    pad = x0 - 0.8
    d.box("li", pad - 0.15, y0 - 0.53, gates[0], y0 - 0.2)
    d.cuts("mcon", pad - 0.085, y0 - 0.45, pad + 0.085, y0 - 0.28, 0.17, 0.19)
    via1_at(d, pad, y0 - 0.365)
    return right, (pad, y0 - 0.365)


# DEEP N-WELL
def wells(d, x0, y0, x1, y1, metal_sides):
    """Rings round an isolated p-well whose inner tap ring has its outer edge on the given box."""
    d.ring(x0, y0, x1, y1, "ptap", metal_sides=metal_sides["well"])
    d.frame("nwell", x0 - 1.83, y0 - 1.83, x1 + 1.83, y1 + 1.83, 1.43)
    d.box("dnwell", x0 - 1.43, y0 - 1.43, x1 + 1.43, y1 + 1.43)
    d.ring(x0 - 1.32, y0 - 1.32, x1 + 1.32, y1 + 1.32, "ntap", metal_sides=metal_sides["vdd"])
    d.ring(x0 - 2.74, y0 - 2.74, x1 + 2.74, y1 + 2.74, "ptap", metal_sides=metal_sides["vss"])
    return (x0 - 0.4, y0 - 0.4, x1 + 0.4, y1 + 0.4)


def riser(d, x, y, high):
    d.stack(x - 0.25, y - 0.25, x + 0.25, y + 0.25, "met1", high)


# GATE DRIVE
def inverter(d, x, yn, yp):
    """nfet below, pfet above, input looped round the left on met2; returns the input loop and the output."""
    n = fet(d, x, yn, 0.42, "n", "bottom")
    p = fet(d, x, yp, 0.84, "p", "top")
    drain = n["drain"]
    d.box("met1", drain - 0.15, yn, drain + 0.15, yp + 0.84)
    for pin in (n, p):
        via1_at(d, *pin["gate"])
    left = x - 1.2
    (gx, low), (_, high) = n["gate"], p["gate"]
    d.wire("met2", [(gx, low), (left, low), (left, high), (gx, high)], 0.33)

    # taps to the rails
    tap = n["tap"]
    d.box("met1", tap - 0.14, 0.0, tap + 0.14, yn + 0.42)
    d.cuts("mcon", tap - 0.085, yn + 0.06, tap + 0.085, yn + 0.36, 0.17, 0.19)
    tap = p["tap"]
    d.box("met1", tap - 0.14, yp, tap + 0.14, yp + 2.2)
    d.cuts("mcon", tap - 0.085, yp + 0.06, tap + 0.085, yp + 0.78, 0.17, 0.19)
    return left, drain


def build():
    d = Drawing("cueban_attenuator")

    # BYPASS SWITCH
    x0, y0 = 10.7, 45.45
    right, gate = switch(d, x0, y0, 80)
    top = y0 + FINGER
    d.stack(x0, top + 0.3, right, top + 0.3 + BUS, "met1", "met4")
    d.stack(x0, y0 - 0.9 - BUS, right, y0 - 0.9, "met1", "met3")
    d.box("met4", x0 + 2.0, y0 - 0.9 - BUS, right, y0 - 0.9)
    d.cuts("via3", x0 + 2.09, y0 - 0.81 - BUS, right - 0.09, y0 - 0.99, 0.2, 0.2)
    ring = (x0 - 1.81, y0 - 4.11, right + 1.01, top + 3.51)

    # Tap strips along both edges of the fingers, under the buses, shorten the path through the p-well
    # from each finger's junctions to WELL.
    for low in (top + 0.3, y0 - 1.11):
        d.box("tap", ring[0] + 0.41, low, ring[2] - 0.41, low + 0.41)
        d.box("psdm", ring[0] + 0.285, low - 0.125, ring[2] - 0.285, low + 0.535)
        d.cuts("licon", x0, low + 0.12, right, low + 0.29, 0.17, 0.17)
        d.box("li", ring[0] + 0.41, low, ring[2] - 0.41, low + 0.41)
    well = wells(d, *ring, {"well": ("left",), "vdd": ("right",), "vss": ("left",)})

    # PORT EXITS
    # The exits join the buses in metal alone, because cuts of two stacks that overlap collide.
    centre = (x0 + right) / 2
    for layer in ("met2", "met3", "met4"):
        d.box(layer, centre - 1.5, top + 0.4, centre + 1.5, top + 6.55)
        d.box(layer, centre - 1.5, 37.0, centre + 1.5, y0 - 1.0)
    d.stack(centre - 1.5, top + 4.55, centre + 1.5, top + 6.55, "met2", "met4")
    d.stack(centre - 1.5, 37.0, centre + 1.5, 39.0, "met2", "met4")

    # T SECTION
    series_a = poly_resistor(d, 9.7, 25.24, 16.0, 11.09)
    poly_resistor(d, 26.7, 25.24, 16.0, 11.09)
    shunt = poly_resistor(d, 10.2, 15.2, 32.0, 6.64)
    for layer in ("met1", "met2"):
        d.box(layer, 9.7, shunt[1][1], 42.7, series_a[0][3])

    # RFIN to the T over the left end of the switch, clear of the RFA bus's met4
    d.box("met4", x0, 37.0, x0 + 1.0, top + 2.8)
    d.stack(x0, 36.6, x0 + 1.0, series_a[1][3], "met2", "met4")

    # SHUNT SWITCH
    x_shunt = 12.0
    end, shunt_gate = switch(d, x_shunt, 3.3, 15)
    d.stack(x_shunt, 0.0, end, 2.5, "met1", "met2")
    d.box("tap", x_shunt, 0.6, end, 1.01)
    d.box("psdm", x_shunt - 0.125, 0.475, end + 0.125, 1.135)
    d.cuts("licon", x_shunt + 0.1, 0.72, end - 0.1, 0.89, 0.17, 0.17)
    d.box("li", x_shunt, 0.6, end, 1.01)
    d.cuts("mcon", x_shunt + 0.1, 0.72, end - 0.1, 0.89, 0.17, 0.19)

    # GATE DRIVE
    yn, yp = 4.0, 8.5
    select, gain_b = inverter(d, 24.0, yn, yp)
    gain_b_in, gain_d = inverter(d, 27.0, yn, yp)
    d.box("nwell", 22.8, yp - 0.8, 29.2, yp + 2.6)
    d.box("met1", 22.5, yp + 1.8, 48.5, yp + 2.2)
    riser(d, gain_b, 5.5, "met3")
    d.wire("met2", [(gain_b, 5.5), (gain_b_in, 5.5)], 0.33)
    riser(d, gain_d, 7.0, "met3")

    # 40 KOHM UNITS
    # left to right: XRG2, XRBIAS, XRB, XRG1
    # Each unit is drawn alone, so one psdm box closes the gaps between their implants.
    units = [resistors(d, 2.0 + i * 0.83, 3.0, 1, 38.9, 0.83) for i in range(4)]
    d.box("psdm", 2.0 - 0.285, 3.0 - 2.19, 2.0 + 3 * 0.83 + 0.285, 3.0 + 38.9 + 2.19)
    for unit in units:
        for point in unit:
            head_contact(d, point)
    (rg2_low, rg2_high), (rbias_low, rbias_high), (rb_low, rb_high), (rg1_low, rg1_high) = units

    # SUPPLIES
    d.box("met1", 1.5, 0.0, 29.5, 0.5)
    for x, y in (rbias_low, rb_low):
        d.box("met1", x - 0.175, 0.0, x + 0.175, y)
    d.box("met1", ring[0] - 2.74, 0.0, ring[0] - 2.33, ring[1] - 2.0)
    vdd = (ring[2] + 1.115, ring[1] - 0.5)
    via1_at(d, vdd[0], yp + 2.0)
    d.box("met2", vdd[0] - 0.165, yp + 2.0, vdd[0] + 0.165, vdd[1])
    via1_at(d, *vdd)

    # GATES AND WELL
    x, y = rg1_high
    d.box("met1", x - 0.175, y, x + 0.175, gate[1] + 0.165)
    via1_at(d, x, gate[1])
    d.wire("met2", [(x, gate[1]), gate], 0.33)
    x, y = rb_high
    d.box("met1", x - 0.175, y, x + 0.175, 47.17)
    via1_at(d, x, 47.0)
    via1_at(d, ring[0] + 0.205, 47.0)
    d.wire("met2", [(x, 47.0), (ring[0] + 0.205, 47.0)], 0.33)
    x, y = rg2_low
    via1_at(d, x, 2.7)
    d.wire("met2", [(x, 2.7), (10.6, 2.7), (10.6, shunt_gate[1]), shunt_gate], 0.33)

    # MID to XRBIAS, GAIN_B to XRG1, GAIN_D to XRG2
    d.wire("met2", [(9.9, 23.5), (7.2, 23.5)], 0.33)
    d.stack(6.95, 23.25, 7.45, 23.75, "met2", "met3")
    x, y = rbias_high
    riser(d, x, y, "met3")
    d.wire("met3", [(7.2, 23.5), (7.2, 44.5), (x, 44.5), (x, y)], 0.3)
    x, y = rg1_low
    riser(d, x, y, "met3")
    d.wire("met3", [(x, y), (x, 5.5), (gain_b, 5.5)], 0.3)
    x, y = rg2_high
    riser(d, x, y, "met3")
    d.wire("met3", [(gain_d, 7.0), (0.6, 7.0), (0.6, y), (x, y)], 0.3)

    # PORTS
    for layer, text, x, y in (
        ("met4", "RFIN", centre, top + 6.0), ("met4", "RFA", centre, 38.0),
        ("met1", "VDD", *vdd), ("met1", "VSS", 20.0, 0.25),
        ("met2", "GAIN_SEL", select, 6.0), ("met2", "WELL", 5.5, 47.0),
    ):
        d.label(layer, text, x, y)
    return d, well


def main(target):
    d, well = build()
    library = gdstk.Library("cueban_attenuator")
    library.add(d.cell)
    Path(target).parent.mkdir(parents=True, exist_ok=True)
    library.write_gds(target)

    # The level above carries the p-well to deep n-well junction of WELL, which Magic does not extract.
    x0, y0, x1, y1 = well
    print(f"cueban_attenuator: p-well of WELL {(x1 - x0) * (y1 - y0):.2f} um2, {2 * (x1 - x0 + y1 - y0):.2f} um of edge")


if __name__ == "__main__":
    main(sys.argv[1] if len(sys.argv) > 1 else "build/layout/cueban_attenuator.gds")
