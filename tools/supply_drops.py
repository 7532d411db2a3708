# =============================================================================
# supply_drops.py  Supply drops along the drawn straps, bounded by hand
# =============================================================================
# Every extraction of the macro is capacitance only, so no bench sees a
# supply drop. Each bound below takes the length and width of a drawn strap
# or rail from the leaves' GDS and the floorplan, the kit's sheet resistance
# at its high corner, and a peak current that a bench measured at ff_hot,
# spread evenly along the strap and fed from one end, so the far end drops
# I R / 2. Vias are not counted.

import os
import subprocess
import sys

import klayout.db as db

GDS = "build/layout"

# Sheet resistance at the high corner, ohm per square, from the kit's Magic
# extraction rules (resist, high-resistance style)
METAL1 = 0.135
METAL4 = 0.103


def current(name):
    text = os.environ.get(name, "")
    try:
        value = float(text)
    except ValueError:
        raise SystemExit(f"supply_drops: {name} must give a current, not '{text}'")
    if value <= 0:
        raise SystemExit(f"supply_drops: {name} must be positive, not {value}")
    return value


def floorplan():
    script = ("source layout/floorplan.tcl; foreach v [info vars] "
              "{if {![array exists $v] && [string is double -strict [set $v]]} {puts \"$v [set $v]\"}}")
    out = subprocess.run(["tclsh"], input=script, capture_output=True, text=True, check=True).stdout
    return {name: float(value) for name, value in (line.split() for line in out.splitlines())}


def height(cell):
    path = os.path.join(GDS, cell + ".gds")
    if not os.path.exists(path):
        raise SystemExit(f"supply_drops: no layout {path}")
    layout = db.Layout()
    layout.read(path)
    return layout.cell(cell).dbbox().height()


def main():
    feed = current("WRAMSA_FEED_UA") * 1e-6
    header = current("WRAMSA_HEADER_MA") * 1e-3
    array = current("WRAMSA_ARRAY_MA") * 1e-3
    plan = floorplan()
    width = plan["digits"] * plan["digit_pitch"]
    band = sum(height(cell) for cell in ("write_column", "vddp_decap", "sl_column"))
    length = band + 16 * plan["row_pitch"] + height("word_sense") / 2

    rows = []

    # VDDM up the sense column's strap to the dummy's amplifier, and VSS
    # back down its own strap, with all 17 amplifiers at the matched word's
    # peak feed current
    resistance = METAL4 * length / plan["strap_width"]
    rows.append((f"VDDM and VSS at the dummy's amplifier, two Metal4 straps of "
                 f"{plan['strap_width']:.1f} x {length:.0f} um, 17 feeds",
                 2 * resistance, 17 * feed))

    # VDDP along the column band's Metal1 rails from the header at the left
    # end: write_column's three (0.6, 0.4 and 0.6 um), vddp_decap's (0.8 um)
    # and sl_column's (0.4 um), joined in every digit, carrying the header's
    # peak current into the decoupling
    rails = 0.6 + 0.4 + 0.6 + 0.8 + 0.4
    rows.append((f"VDDP along the column band, Metal1 rails {rails:.1f} um wide x {width:.1f} um",
                 METAL1 * width / rails, header))

    # VDDA and VSSA along one row's two Metal1 rails of 0.26 um from the
    # word-line column, with the array header's peak current in a write
    rows.append((f"VDDA, and VSSA alike, along a written row's two rails of 0.26 x {width:.1f} um",
                 METAL1 * width / (2 * 0.26), array))

    total = 0.0
    print("Supply drops bounded by hand from the drawn straps (sheet resistance at the high corner, ff_hot currents):")
    for label, resistance, amps in rows:
        drop = amps * resistance / 2
        total += drop
        print(f"  {label}: {resistance:.1f} ohm, {amps * 1e3:.3f} mA, {drop * 1e3:.2f} mV")
    print(f"  VDDA and VSSA together: {2 * rows[2][2] * rows[2][1] / 2 * 1e3:.2f} mV")
    return 0


if __name__ == "__main__":
    sys.exit(main())
