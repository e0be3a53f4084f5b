#!/usr/bin/env python3
"""Types out the folded-cascode OTA netlists: python3 scripts/ota.py NAME UNITS SOURCE_W SOURCE_L CASCODE_W CASCODE_L."""
import sys
name, scale = sys.argv[1], int(sys.argv[2])
sw_, sl_, cw_, cl_ = [float(x) for x in sys.argv[3:7]]
p = scale            # PMOS source units per side
t = scale            # tail units
s = scale // 2       # sink and cascode units per side
cc = {36: (9.85, 6.92), 12: (5.63, 3.93)}[scale]
win = {36: 64, 12: 21.3}[scale]
def mos(w):
    return "ad=%.4g as=%.4g pd=%.4g ps=%.4g" % (0.29*w, 0.29*w, 2*w+0.58, 2*w+0.58)
cap = lambda a: 2*(a+0.15)**2
out = []
o = out.append
o("* Typed out by scripts/ota.py %s" % " ".join(sys.argv[1:]))
o(".subckt %s INP INN OUTP OUTN CMO CMI VCM P1 P1B P2 P2B VBN VBNC VBP VBPC VDD VSS" % name)
o("")
o("* INPUT PAIR")
gm = "0.5 mS" if scale == 36 else "0.17 mS"
note = "%.0f um2 of gate for flicker" % (4*win) if scale == 36 else "a third of ota1"
o("XMIP foldn INP tail VSS sky130_fd_pr__nfet_01v8 w=%g l=4 %s ; %s at %d uA, %s" % (win, mos(win), gm, 2*t//2, note))
o("XMIN foldp INN tail VSS sky130_fd_pr__nfet_01v8 w=%g l=4 %s ; matched to XMIP" % (win, mos(win)))
o("XMT tail VBN VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=%d %s ; %d uA, slew current %d uA a side" % (t, mos(1), 2*t, t))
o("")
o("* FOLDING SOURCES")
o("XMSP foldp VBP VDD VDD sky130_fd_pr__pfet_01v8 w=%g l=%g m=%d %s ; %d uA at 0.2 V" % (sw_, sl_, p, mos(sw_), 2*p))
o("XMSN foldn VBP VDD VDD sky130_fd_pr__pfet_01v8 w=%g l=%g m=%d %s ; matched to XMSP" % (sw_, sl_, p, mos(sw_)))
o("")
o("* CASCODES")
o("XMCP OUTP VBPC foldp VDD sky130_fd_pr__pfet_01v8_lvt w=%g l=%g m=%d %s ; short, keeps the folding pole high" % (cw_, cl_, s, mos(cw_)))
o("XMCN OUTN VBPC foldn VDD sky130_fd_pr__pfet_01v8_lvt w=%g l=%g m=%d %s ; matched to XMCP" % (cw_, cl_, s, mos(cw_)))
o("XMKP OUTP VBNC sinkp VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=%d %s ; %d uA" % (s, mos(1), 2*s))
o("XMKN OUTN VBNC sinkn VSS sky130_fd_pr__nfet_01v8 w=1 l=0.5 m=%d %s ; matched to XMKP" % (s, mos(1)))
o("")
o("* SINKS UNDER COMMON-MODE CONTROL")
o("XMDP sinkp CMI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=%d %s ; %d uA with CMI at VBN" % (s, mos(1), 2*s))
o("XMDN sinkn CMI VSS VSS sky130_fd_pr__nfet_01v8 w=1 l=1 m=%d %s ; matched to XMDP" % (s, mos(1)))
o("")
o("* COMMON-MODE FEEDBACK")
o("* The refresh caps join the sense caps in phase 1, so the integrating phase carries the sense caps alone.")
o("XCCP OUTP CMO sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF sense" % (cc[0], cc[0], cap(cc[0])))
o("XCCN OUTN CMO sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF sense" % (cc[0], cc[0], cap(cc[0])))
o("XCRP rpo rpi sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF, a third of the error left each cycle" % (cc[1], cc[1], cap(cc[1])))
o("XCRN rno rni sky130_fd_pr__cap_mim_m3_1 w=%g l=%g ; %.0f fF" % (cc[1], cc[1], cap(cc[1])))
o("")
sw = [("P", "OUTP", "rpo", "P1", "P1B"), ("P", "CMO", "rpi", "P1", "P1B"), ("P", "VCM", "rpo", "P2", "P2B"), ("P", "VBN", "rpi", "P2", "P2B"),
      ("N", "OUTN", "rno", "P1", "P1B"), ("N", "CMO", "rni", "P1", "P1B"), ("N", "VCM", "rno", "P2", "P2B"), ("N", "VBN", "rni", "P2", "P2B")]
for i, (side, a, b, g, gb) in enumerate(sw):
    first = i == 0
    o("XMS%dN %s %s %s VSS sky130_fd_pr__nfet_01v8_lvt w=1 l=0.5 %s%s" % (i+1, a, g, b, mos(1), " ; low threshold, passes 0.9 V" if first else ""))
    o("XMS%dP %s %s %s VDD sky130_fd_pr__pfet_01v8_lvt w=2 l=0.5 %s%s" % (i+1, a, gb, b, mos(2), " ; twice the NMOS" if first else ""))
o("")
o("* WIRES")
for n, c in [("OUTP", 20), ("OUTN", 20), ("foldp", 10), ("foldn", 10), ("sinkp", 5), ("sinkn", 5), ("tail", 10), ("CMO", 10), ("CMI", 5)]:
    o("CW%s %s VSS %df" % (n, n, c))
o(".ends")
print("\n".join(out))
