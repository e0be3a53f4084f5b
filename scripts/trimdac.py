#!/usr/bin/env python3
"""Types out the trim array netlist: python3 scripts/trimdac.py > circuits/trimdac.spice."""

def mos(name, d, g, s, b, kind, w, l, note=""):
    a = round(w * 0.29, 4); p = round(2 * (w + 0.29), 4)
    line = f"{name} {d} {g} {s} {b} sky130_fd_pr__{kind} w={w:g} l={l:g} ad={a:g} as={a:g} pd={p:g} ps={p:g}"
    return line + (f" ; {note}" if note else "")

out = ["* Typed out by scripts/trimdac.py", ".subckt trimdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VREFP VREFN P1 P1B P2 P2B TRP TRN VDD VSS", "* P1B and P2B are not used.", ""]
out += ["* DIVIDER",
        "* Eleven equal segments from VREFP to VREFN put 54.5 mV between the taps, so the",
        "* differential step is 109 mV and one unit of 9.25 fF moves 1.0 fC, 0.5 mV on 2 pF.",
        "* The ratio sets the step, so it tracks the reference at every corner.",
        "* With PD high the top switch opens, and the divider falls to VREFN and carries nothing.",
        mos("XMTOP", "vtop", "PD", "VREFP", "VDD", "pfet_01v8_lvt", 20, 0.35,
            "about 0.3 kohm, takes 0.3% off the step at tt")]
nodes = ["vtop", "VTH", "VTL"] + [f"vd{i}" for i in range(1, 9)] + ["VREFN"]
for i in range(11):
    note = "about 10 kohm, 5.5 uA in all" if i == 0 else "equal segment"
    out.append(f"XR{i+1} {nodes[i]} {nodes[i+1]} VSS sky130_fd_pr__res_high_po w=0.69 l=20" + (f" ; {note}" if note else ""))
out += ["CWTH VTH VSS 30f", "CWTL VTL VSS 30f", ""]

out += ["* BIT CONTROLS",
        "* s enables a bit's step. A = P1 or (P2 and not s) holds the reset level,",
        "* B = P2 and s takes the other tap. Both are active low for the PMOS switches.",
        "* The MSB steps when TRIM5 is low, so that code 32 moves no charge."]
for k in range(6):
    if k < 5:
        s, sb = f"TRIM{k}", f"sb{k}"
        out.append(f"* bit {k}")
        out.append(mos(f"XMI{k}N", sb, s, "VSS", "VSS", "nfet_01v8", 0.42, 0.15, "static input, minimum"))
        out.append(mos(f"XMI{k}P", sb, s, "VDD", "VDD", "pfet_01v8", 0.84, 0.15, "minimum logic"))
    else:
        s, sb = f"s{k}", "TRIM5"
        out.append(f"* bit {k}, inverted")
        out.append(mos(f"XMI{k}N", s, sb, "VSS", "VSS", "nfet_01v8", 0.42, 0.15, "static input, minimum"))
        out.append(mos(f"XMI{k}P", s, sb, "VDD", "VDD", "pfet_01v8", 0.84, 0.15, "minimum logic"))
    a, b = f"ab{k}", f"bb{k}"
    # AOI21: ab = not (P1 or (P2 and sb))
    out.append(mos(f"XMA{k}N1", a, "P1", "VSS", "VSS", "nfet_01v8", 0.42, 0.15, "minimum logic, two switch gates"))
    out.append(mos(f"XMA{k}N2", a, "P2", f"xa{k}", "VSS", "nfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(mos(f"XMA{k}N3", f"xa{k}", sb, "VSS", "VSS", "nfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(mos(f"XMA{k}P1", f"ya{k}", "P1", "VDD", "VDD", "pfet_01v8", 0.84, 0.15, "minimum logic"))
    out.append(mos(f"XMA{k}P2", a, "P2", f"ya{k}", "VDD", "pfet_01v8", 0.84, 0.15, "minimum logic"))
    out.append(mos(f"XMA{k}P3", a, sb, f"ya{k}", "VDD", "pfet_01v8", 0.84, 0.15, "minimum logic"))
    # NAND2: bb = not (P2 and s)
    out.append(mos(f"XMB{k}N1", b, "P2", f"xb{k}", "VSS", "nfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(mos(f"XMB{k}N2", f"xb{k}", s, "VSS", "VSS", "nfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(mos(f"XMB{k}P1", b, "P2", "VDD", "VDD", "pfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(mos(f"XMB{k}P2", b, s, "VDD", "VDD", "pfet_01v8", 0.42, 0.15, "minimum logic"))
    out.append(f"CWA{k} {a} VSS 5f")
    out.append(f"CWB{k} {b} VSS 5f")
out.append("")

out += ["* BOTTOM-PLATE SWITCHES",
        "* Low-threshold PMOS, because the taps near 1.1 V leave an NMOS without drive at ss_cold.",
        "* Bits 0 to 4 reset P plates to VTH and N plates to VTL, the MSB the other way round."]
for k in range(6):
    resetp, stepp = ("VTH", "VTL") if k < 5 else ("VTL", "VTH")
    out.append(mos(f"XMP{k}A", f"bp{k}", f"ab{k}", resetp, "VDD", "pfet_01v8_lvt", 1, 0.35, "under 10 kohm, far below the divider"))
    out.append(mos(f"XMP{k}B", f"bp{k}", f"bb{k}", stepp, "VDD", "pfet_01v8_lvt", 1, 0.35, "as XMP0A"))
    out.append(mos(f"XMN{k}A", f"bn{k}", f"ab{k}", stepp, "VDD", "pfet_01v8_lvt", 1, 0.35, "as XMP0A"))
    out.append(mos(f"XMN{k}B", f"bn{k}", f"bb{k}", resetp, "VDD", "pfet_01v8_lvt", 1, 0.35, "as XMP0A"))
    n = 2 ** k
    out.append(f"CWP{k} bp{k} VSS {2 + n // 2}f")
    out.append(f"CWN{k} bn{k} VSS {2 + n // 2}f")
out.append("")

out += ["* UNIT ARRAY",
        "* 2 um x 2 um units, 9.25 fF each. Separate instances, so that each unit draws its own mismatch."]
for k in range(6):
    out.append(f"* bit {k}, {2**k} per side")
    for side, top, bot in (("P", "TRP", f"bp{k}"), ("N", "TRN", f"bn{k}")):
        for u in range(2 ** k):
            out.append(f"XC{side}{k}_{u+1} {top} {bot} sky130_fd_pr__cap_mim_m3_1 w=2 l=2")
out += ["", ".ends trimdac"]
print("\n".join(out))
