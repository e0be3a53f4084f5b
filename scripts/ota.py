#!/usr/bin/env python3
"""Types out the folded-cascode OTA netlists: python3 scripts/ota.py ota1 > circuits/ota1.spice (or ota2)."""
import sys

# UNITS
# Every unit carries 2 uA, the current of one bias unit. Each device is a number of equal
# fingers of its unit, so the layout can interdigitate them.
NUNIT = (2, 12)      # tail and sinks, gate on VBN or CMI
PUNIT = (6, 4)       # folding sources, gate on VBP
PCAS = (3.75, 0.75)  # PMOS cascodes
NCAS = (1, 0.5)      # NMOS cascodes
UNIT_UA = 2
WIRES = [("OUTP", 20), ("OUTN", 20), ("foldp", 10), ("foldn", 10), ("sinkp", 5), ("sinkn", 5), ("tail", 10), ("CMO", 10), ("CMI", 5)]

SIZES = {
    # pair: finger w, l and count; tail: units for both sides; source, cascode, fixed and
    # steered: units a side; sense, refresh and load: MIM sides in um
    "ota1": dict(pair=(16, 1, 32), tail=48, source=42, cascode=18, fixed=10, steered=8,
                 sense=9.85, refresh=6.92, load=23.8),
    "ota2": dict(pair=(21.3, 4, 1), tail=12, source=12, cascode=6, fixed=4, steered=2,
                 sense=5.63, refresh=3.93, load=None),
}


def junctions(w):
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (0.29 * w, 0.29 * w, 2 * w + 0.58, 2 * w + 0.58)


def mos(name, d, g, s, b, model, size, fingers=1, note=""):
    w, l = size
    mult = " m=%d mult=%d" % (fingers, fingers) if fingers > 1 else ""
    line = "%s %s %s %s %s sky130_fd_pr__%s w=%g l=%g%s %s" % (name, d, g, s, b, model, w, l, mult, junctions(w))
    return line + (" ; " + note if note else "")


def mim(side):
    return 2 * (side + 0.15) ** 2


def ota(name):
    z = SIZES[name]
    pw, pl, pf = z["pair"]
    side = z["tail"] * UNIT_UA // 2
    sink = (z["fixed"] + z["steered"]) * UNIT_UA
    out = ["* Typed out by scripts/ota.py %s" % name,
           ".subckt %s INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS" % name, ""]
    o = out.append

    o("* INPUT PAIR")
    if name == "ota1":
        o(mos("XMIP", "foldn", "INP", "tail", "VSS", "nfet_01v8", (pw, pl), pf,
              "%d um2 for flicker, short and wide for weak inversion at %d uA" % (pw * pl * pf, side)))
    else:
        o(mos("XMIP", "foldn", "INP", "tail", "VSS", "nfet_01v8", (pw, pl), pf, "0.17 mS at %d uA" % side))
    o(mos("XMIN", "foldp", "INN", "tail", "VSS", "nfet_01v8", (pw, pl), pf, "matched to XMIP"))
    o(mos("XMT", "tail", "VBN", "VSS", "VSS", "nfet_01v8", NUNIT, z["tail"],
          "%d uA, slew current %d uA a side" % (2 * side, side)))
    o("")

    o("* FOLDING SOURCES")
    o("* Long units near 0.2 V of saturation keep their gm per current low.")
    o(mos("XMSP", "foldp", "VBP", "VDD", "VDD", "pfet_01v8", PUNIT, z["source"], "%d uA" % (z["source"] * UNIT_UA)))
    o(mos("XMSN", "foldn", "VBP", "VDD", "VDD", "pfet_01v8", PUNIT, z["source"], "matched to XMSP"))
    o("")

    o("* CASCODES")
    o(mos("XMCP", "OUTP", "VBPC", "foldp", "VDD", "pfet_01v8_lvt", PCAS, z["cascode"], "short, keeps the folding pole high"))
    o(mos("XMCN", "OUTN", "VBPC", "foldn", "VDD", "pfet_01v8_lvt", PCAS, z["cascode"], "matched to XMCP"))
    o(mos("XMKP", "OUTP", "VBNC", "sinkp", "VSS", "nfet_01v8", NCAS, z["cascode"], "%d uA" % sink))
    o(mos("XMKN", "OUTN", "VBNC", "sinkn", "VSS", "nfet_01v8", NCAS, z["cascode"], "matched to XMKP"))
    o("")

    o("* SINKS")
    o("* The sink unit runs near 0.3 V of saturation, so its gm per current is low. The common-mode")
    o("* feedback steers part of the current and a fixed part on VBN carries the rest, which bounds")
    o("* the gate load on CMI against the sense caps.")
    o(mos("XMFP", "sinkp", "VBN", "VSS", "VSS", "nfet_01v8", NUNIT, z["fixed"], "%d uA fixed" % (z["fixed"] * UNIT_UA)))
    o(mos("XMFN", "sinkn", "VBN", "VSS", "VSS", "nfet_01v8", NUNIT, z["fixed"], "matched to XMFP"))
    o(mos("XMDP", "sinkp", "CMI", "VSS", "VSS", "nfet_01v8", NUNIT, z["steered"],
          "%d uA with CMI at VBN" % (z["steered"] * UNIT_UA)))
    o(mos("XMDN", "sinkn", "CMI", "VSS", "VSS", "nfet_01v8", NUNIT, z["steered"], "matched to XMDP"))
    o("")

    o("* COMMON-MODE FEEDBACK")
    o("* The refresh caps join the sense caps in phase 1, so the integrating phase carries the sense caps alone.")
    cc, cr = z["sense"], z["refresh"]
    o("XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF sense" % (cc, cc, mim(cc)))
    o("XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF sense" % (cc, cc, mim(cc)))
    o("XCRP rpo rpi sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF, a third of the error left each cycle" % (cr, cr, mim(cr)))
    o("XCRN rno rni sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF" % (cr, cr, mim(cr)))
    o("")
    switches = [("OUTP", "rpo", "P1", "P1B"), ("CMO", "rpi", "P1", "P1B"), ("VCM", "rpo", "P2", "P2B"), ("VBN", "rpi", "P2", "P2B"),
                ("OUTN", "rno", "P1", "P1B"), ("CMO", "rni", "P1", "P1B"), ("VCM", "rno", "P2", "P2B"), ("VBN", "rni", "P2", "P2B")]
    for i, (a, b, g, gb) in enumerate(switches):
        o(mos("XMS%dN" % (i + 1), a, g, b, "VSS", "nfet_01v8_lvt", (1, 0.5), 1, "low threshold, passes 0.9 V" if i == 0 else ""))
        o(mos("XMS%dP" % (i + 1), a, gb, b, "VDD", "pfet_01v8_lvt", (2, 0.5), 1, "twice the NMOS" if i == 0 else ""))
    o("")

    if z["load"]:
        o("* LOAD")
        o("* Holds the loop's noise bandwidth near the settling need, so that the sampled thermal noise")
        o("* stays in its budget.")
        o("XCLD OUTP OUTN sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF across the outputs" % (z["load"], z["load"], mim(z["load"])))
        o("")

    # ota1 is drawn inside int1, whose extraction gives its wires, so only ota2 carries estimates.
    # Benches that hold ota1 as a schematic add the same estimates from outside.
    if name == "ota2":
        o("* WIRES")
        for n, c in WIRES:
            o("CW%s %s VSS %df" % (n, n, c))
    o(".ends")
    return "\n".join(out)


if __name__ == "__main__":
    print(ota(sys.argv[1]))
