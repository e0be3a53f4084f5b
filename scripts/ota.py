#!/usr/bin/env python3
"""Types out the folded-cascode OTA netlists: python3 scripts/ota.py ota1 > circuits/ota1.spice (or ota2, or ota1-wires > benches/ota1_wires.inc)."""
import sys

# UNITS
# Every unit carries 2 uA, the current of one bias unit. Each device is a number of equal
# fingers of its unit, so the layout can interdigitate them.
NUNIT = (2, 12)      # tail and sinks, gate on VBN or CMI
PUNIT = (6, 4)       # folding sources, gate on VBP
PCAS = (3.75, 0.75)  # PMOS cascodes
NCAS = (1, 0.5)      # NMOS cascodes
CHOP_IN = (30, 0.35, 2)    # input chopper fingers, low-threshold PMOS at 1.2 V
CHOP_FOLD = (20, 0.35, 2)  # folding chopper fingers, low-threshold PMOS near VDD - 0.3 V
CHOP_SINK = (4, 0.15, 2)   # sink chopper fingers, NMOS near 0.4 V
UNIT_UA = 2
WIRES = [("OUTP", 20), ("OUTN", 20), ("foldp", 10), ("foldn", 10), ("sinkp", 5), ("sinkn", 5), ("tail", 10), ("CMO", 10), ("CMI", 5)]
CHOPPER_WIRES = [("gp", 10), ("gn", 10), ("casp", 5), ("casn", 5), ("kasp", 5), ("kasn", 5)]

SIZES = {
    # pair: finger w, l and count; tail: units for both sides; source, cascode, fixed and
    # steered: units a side; sense, refresh and load: MIM sides in um
    "ota1": dict(pair=(16, 1, 32), tail=56, source=46, cascode=18, fixed=10, steered=8,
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


def choppers(o):
    """Input, folding and sink choppers of ota1. Path 1 is closed on C1 and path 2 crosses over on C2,
    so each chopper's two switches on a net are a matched pair toggling on the same edge."""
    w, l, f = CHOP_IN
    o("* INPUT CHOPPER")
    o("* About 130 ohm at ss_cold, a pole near 0.2 ns with the pair's gate.")
    o(mos("XMXIP1", "INP", "C1B", "gp", "VDD", "pfet_01v8_lvt", (w, l), f, "%g um, the pole into the pair's gate" % (w * f)))
    o(mos("XMXIN1", "INN", "C1B", "gn", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXIP1"))
    o(mos("XMXIP2", "INP", "C2B", "gn", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXIP1"))
    o(mos("XMXIN2", "INN", "C2B", "gp", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXIP1"))
    o("")

    w, l, f = CHOP_FOLD
    o("* FOLDING CHOPPER")
    o("* Each switch carries up to the full source current while slewing, and its drop comes off the")
    o("* sources' saturation margin.")
    o(mos("XMXFP1", "foldp", "C1B", "casp", "VDD", "pfet_01v8_lvt", (w, l), f, "about 160 ohm at ss_cold"))
    o(mos("XMXFN1", "foldn", "C1B", "casn", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXFP1"))
    o(mos("XMXFP2", "foldp", "C2B", "casn", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXFP1"))
    o(mos("XMXFN2", "foldn", "C2B", "casp", "VDD", "pfet_01v8_lvt", (w, l), f, "matched to XMXFP1"))
    o("")

    w, l, f = CHOP_SINK
    o("* SINK CHOPPER")
    o(mos("XMXKP1", "kasp", "C1", "sinkp", "VSS", "nfet_01v8", (w, l), f, "about 190 ohm at ss_cold"))
    o(mos("XMXKN1", "kasn", "C1", "sinkn", "VSS", "nfet_01v8", (w, l), f, "matched to XMXKP1"))
    o(mos("XMXKP2", "kasp", "C2", "sinkn", "VSS", "nfet_01v8", (w, l), f, "matched to XMXKP1"))
    o(mos("XMXKN2", "kasn", "C2", "sinkp", "VSS", "nfet_01v8", (w, l), f, "matched to XMXKP1"))
    o("")


def ota(name):
    z = SIZES[name]
    pw, pl, pf = z["pair"]
    side = z["tail"] * UNIT_UA // 2
    sink = (z["fixed"] + z["steered"]) * UNIT_UA
    chopped = name == "ota1"
    phases = " C1 C1B C2 C2B" if chopped else ""
    out = ["* Typed out by scripts/ota.py %s" % name,
           ".subckt %s INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B%s VBN VBNC VBP VBPC VDD VSS" % (name, phases), ""]
    o = out.append
    gate_p, gate_n = ("gp", "gn") if chopped else ("INP", "INN")
    cas_p, cas_n = ("casp", "casn") if chopped else ("foldp", "foldn")
    kas_p, kas_n = ("kasp", "kasn") if chopped else ("sinkp", "sinkn")

    o("* INPUT PAIR")
    if name == "ota1":
        o(mos("XMIP", "foldn", gate_p, "tail", "VSS", "nfet_01v8", (pw, pl), pf,
              "%d um2 for flicker, short and wide for weak inversion at %d uA" % (pw * pl * pf, side)))
    else:
        o(mos("XMIP", "foldn", gate_p, "tail", "VSS", "nfet_01v8", (pw, pl), pf, "0.17 mS at %d uA" % side))
    o(mos("XMIN", "foldp", gate_n, "tail", "VSS", "nfet_01v8", (pw, pl), pf, "matched to XMIP"))
    o(mos("XMT", "tail", "VBN", "VSS", "VSS", "nfet_01v8", NUNIT, z["tail"],
          "%d uA, slew current %d uA a side" % (2 * side, side)))
    o("")

    o("* FOLDING SOURCES")
    o("* Long units near 0.2 V of saturation keep their gm per current low.")
    o(mos("XMSP", "foldp", "VBP", "VDD", "VDD", "pfet_01v8", PUNIT, z["source"], "%d uA" % (z["source"] * UNIT_UA)))
    o(mos("XMSN", "foldn", "VBP", "VDD", "VDD", "pfet_01v8", PUNIT, z["source"], "matched to XMSP"))
    o("")

    o("* CASCODES")
    o(mos("XMCP", "OUTP", "VBPC", cas_p, "VDD", "pfet_01v8_lvt", PCAS, z["cascode"], "short, keeps the folding pole high"))
    o(mos("XMCN", "OUTN", "VBPC", cas_n, "VDD", "pfet_01v8_lvt", PCAS, z["cascode"], "matched to XMCP"))
    o(mos("XMKP", "OUTP", "VBNC", kas_p, "VSS", "nfet_01v8", NCAS, z["cascode"], "%d uA" % sink))
    o(mos("XMKN", "OUTN", "VBNC", kas_n, "VSS", "nfet_01v8", NCAS, z["cascode"], "matched to XMKP"))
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

    if chopped:
        choppers(o)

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
    # Benches that hold ota1 as a schematic add ota1's from benches/ota1_wires.inc.
    if name == "ota2":
        o("* WIRES")
        for n, c in WIRES:
            o("CW%s %s VSS %df" % (n, n, c))
    o(".ends")
    return "\n".join(out)


def ota1_wires():
    """ota1's wire estimates as a subcircuit for the benches that hold ota1 as a schematic. Its
    ports take ota1's inner nets by their hierarchical names (xota.foldp)."""
    wires = WIRES + CHOPPER_WIRES
    ports = " ".join(n for n, _ in wires)
    out = ["* Typed out by scripts/ota.py ota1-wires", ".subckt ota1_wires %s VSS" % ports]
    out += ["CW%s %s VSS %df" % (n, n, c) for n, c in wires]
    out.append(".ends ota1_wires")
    return "\n".join(out)


if __name__ == "__main__":
    print(ota1_wires() if sys.argv[1] == "ota1-wires" else ota(sys.argv[1]))
