# =============================================================================
# supply_drops.py  Supply drops along the drawn straps, bounded by hand
# =============================================================================
# Every extraction of the macro is capacitance only, so no bench sees a
# supply drop. The bounds below take the length and width of each drawn
# strap or rail from the leaves' GDS and the floorplan, the kit's sheet
# resistance at its high corner, and a current that bounds what the bench
# named beside it draws, spread evenly along the strap and fed from one end
# (drop I R / 2) or drawn at its far end (I R).

import os
import subprocess
import sys

import klayout.db as db

GDS = "build/layout"

# Sheet resistance at the high corner, ohm per square, from the kit's Magic
# extraction rules (resist, high-resistance style)
METAL1 = 0.135
METAL4 = 0.103

# Currents, A. Each is an upper bound that the named bench or cell gives.
CURRENTS = {
    # 17 amplifiers, each feeding a matched line through MPE, MPO and MPF,
    # at the sense bench's largest feed current (measured below at ff_hot)
    "feed": float(os.environ.get("WRAMSA_FEED_A", "0")),
    # 16 search-line drivers rising at once, each at its pull-up's
    # saturation current at ff_hot
    "search_lines": 16 * 0.45e-3,
    # 32 precharge devices of the write columns at once, each 0.8 um at
    # ff_hot
    "precharge": 32 * 0.35e-3,
    # 32 cells writing at once through the array header, each at most its
    # access device's current, and the same back through the footer
    "write": 32 * 0.12e-3,
}


def floorplan():
    script = "source layout/floorplan.tcl; foreach v [info vars] {if {[string is double -strict [set $v]]} {puts \"$v [set $v]\"}}"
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
    plan = floorplan()
    if CURRENTS["feed"] <= 0:
        raise SystemExit("supply_drops: WRAMSA_FEED_A must give the feed current of one amplifier")
    band = sum(height(cell) for cell in ("write_column", "vddp_decap", "sl_column"))
    rows = 16 * plan["row_pitch"]
    amplifier = height("word_sense")
    width = plan["digits"] * plan["digit_pitch"]

    lines = []

    # VDDM up the sense column's strap to the dummy's amplifier, and VSS back
    length = band + rows + amplifier / 2
    resistance = METAL4 * length / plan["strap_width"]
    current = 17 * CURRENTS["feed"]
    drop = 2 * current * resistance / 2
    lines.append(("VDDM and VSS at the dummy's amplifier, Metal4 straps "
                  f"{plan['strap_width']:.1f} um x {length:.0f} um", resistance, current, drop))

    # VDDP along the column band's rails from the header at its left end
    for label, rail, key in (("sl_column's rail, search lines rising", 0.4, "search_lines"),
                             ("write_column's rails, bit lines precharging", 3 * 0.4 + 0.8, "precharge")):
        resistance = METAL1 * width / rail
        current = CURRENTS[key]
        drop = current * resistance / 2
        lines.append((f"VDDP along {label}, Metal1 {rail:.1f} um x {width:.1f} um",
                      resistance, current, drop))

    # VDDA and VSSA along a word row's rails from the word-line column
    for label in ("VDDA", "VSSA"):
        resistance = METAL1 * width / 0.26
        current = CURRENTS["write"] / 2
        drop = current * resistance / 2
        lines.append((f"{label} along a row's two rails in a write, Metal1 2 x 0.26 um x {width:.1f} um",
                      resistance / 2, current, drop / 2))

    print("Supply drops bounded by hand from the drawn straps (resistance at the high corner):")
    for label, resistance, current, drop in lines:
        print(f"  {label}: {resistance:.1f} ohm, {current * 1e3:.2f} mA, {drop * 1e3:.1f} mV")


if __name__ == "__main__":
    sys.exit(main())
