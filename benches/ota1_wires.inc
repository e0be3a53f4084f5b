* Typed out by scripts/ota.py ota1-wires
.subckt ota1_wires OUTP OUTN foldp foldn sinkp sinkn tail CMO CMI gp gn casp casn kasp kasn VSS
CWOUTP OUTP VSS 20f
CWOUTN OUTN VSS 20f
CWfoldp foldp VSS 10f
CWfoldn foldn VSS 10f
CWsinkp sinkp VSS 5f
CWsinkn sinkn VSS 5f
CWtail tail VSS 10f
CWCMO CMO VSS 10f
CWCMI CMI VSS 5f
CWgp gp VSS 10f
CWgn gn VSS 10f
CWcasp casp VSS 5f
CWcasn casn VSS 5f
CWkasp kasp VSS 5f
CWkasn kasn VSS 5f
.ends ota1_wires
