* Typed out by scripts/trimdac.py
.subckt trimdac TRIM5 TRIM4 TRIM3 TRIM2 TRIM1 TRIM0 PD VREFP VREFN P1 P1B P2 P2B TRP TRN VDD VSS
* P1B and P2B are not used.

* DIVIDER
* Eleven equal segments from VREFP to VREFN put 54.5 mV between the taps, so the
* differential step is 109 mV and one unit of 9.25 fF moves 1.0 fC, 0.5 mV on 2 pF.
* The ratio sets the step, so it tracks the reference at every corner.
* With PD high the top switch opens, and the divider falls to VREFN and carries nothing.
XMTOP vtop PD VREFP VDD sky130_fd_pr__pfet_01v8_lvt w=20 l=0.35 ad=5.8 as=5.8 pd=40.58 ps=40.58 ; about 0.3 kohm, takes 0.3% off the step at tt
XR1 vtop VTH VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; about 10 kohm, 5.5 uA in all
XR2 VTH VTL VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR3 VTL vd1 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR4 vd1 vd2 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR5 vd2 vd3 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR6 vd3 vd4 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR7 vd4 vd5 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR8 vd5 vd6 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR9 vd6 vd7 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR10 vd7 vd8 VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
XR11 vd8 VREFN VSS sky130_fd_pr__res_high_po w=0.69 l=20 ; equal segment
CWTH VTH VSS 30f
CWTL VTL VSS 30f

* BIT CONTROLS
* s enables a bit's step. A = P1 or (P2 and not s) holds the reset level,
* B = P2 and s takes the other tap. Both are active low for the PMOS switches.
* The MSB steps when TRIM5 is low, so that code 32 moves no charge.
* bit 0
XMI0N sb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI0P sb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA0N1 ab0 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA0N2 ab0 P2 xa0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA0N3 xa0 sb0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA0P1 ya0 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA0P2 ab0 P2 ya0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA0P3 ab0 sb0 ya0 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB0N1 bb0 P2 xb0 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB0N2 xb0 TRIM0 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB0P1 bb0 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB0P2 bb0 TRIM0 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA0 ab0 VSS 5f
CWB0 bb0 VSS 5f
* bit 1
XMI1N sb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI1P sb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA1N1 ab1 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA1N2 ab1 P2 xa1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA1N3 xa1 sb1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA1P1 ya1 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA1P2 ab1 P2 ya1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA1P3 ab1 sb1 ya1 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB1N1 bb1 P2 xb1 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB1N2 xb1 TRIM1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB1P1 bb1 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB1P2 bb1 TRIM1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA1 ab1 VSS 5f
CWB1 bb1 VSS 5f
* bit 2
XMI2N sb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI2P sb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA2N1 ab2 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA2N2 ab2 P2 xa2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA2N3 xa2 sb2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA2P1 ya2 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA2P2 ab2 P2 ya2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA2P3 ab2 sb2 ya2 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB2N1 bb2 P2 xb2 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB2N2 xb2 TRIM2 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB2P1 bb2 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB2P2 bb2 TRIM2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA2 ab2 VSS 5f
CWB2 bb2 VSS 5f
* bit 3
XMI3N sb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI3P sb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA3N1 ab3 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA3N2 ab3 P2 xa3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA3N3 xa3 sb3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA3P1 ya3 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA3P2 ab3 P2 ya3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA3P3 ab3 sb3 ya3 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB3N1 bb3 P2 xb3 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB3N2 xb3 TRIM3 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB3P1 bb3 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB3P2 bb3 TRIM3 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA3 ab3 VSS 5f
CWB3 bb3 VSS 5f
* bit 4
XMI4N sb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI4P sb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA4N1 ab4 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA4N2 ab4 P2 xa4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA4N3 xa4 sb4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA4P1 ya4 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA4P2 ab4 P2 ya4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA4P3 ab4 sb4 ya4 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB4N1 bb4 P2 xb4 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB4N2 xb4 TRIM4 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB4P1 bb4 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB4P2 bb4 TRIM4 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA4 ab4 VSS 5f
CWB4 bb4 VSS 5f
* bit 5, inverted
XMI5N s5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; static input, minimum
XMI5P s5 TRIM5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA5N1 ab5 P1 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic, two switch gates
XMA5N2 ab5 P2 xa5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA5N3 xa5 TRIM5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMA5P1 ya5 P1 VDD VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA5P2 ab5 P2 ya5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMA5P3 ab5 TRIM5 ya5 VDD sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 ad=0.2436 as=0.2436 pd=2.26 ps=2.26 ; minimum logic
XMB5N1 bb5 P2 xb5 VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB5N2 xb5 s5 VSS VSS sky130_fd_pr__nfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB5P1 bb5 P2 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
XMB5P2 bb5 s5 VDD VDD sky130_fd_pr__pfet_01v8 w=0.42 l=0.15 ad=0.1218 as=0.1218 pd=1.42 ps=1.42 ; minimum logic
CWA5 ab5 VSS 5f
CWB5 bb5 VSS 5f

* BOTTOM-PLATE SWITCHES
* Low-threshold PMOS, because the taps near 1.1 V leave an NMOS without drive at ss_cold.
* Bits 0 to 4 reset P plates to VTH and N plates to VTL, the MSB the other way round.
XMP0A bp0 ab0 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP0B bp0 bb0 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN0A bn0 ab0 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN0B bn0 bb0 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP0 bp0 VSS 2f
CWN0 bn0 VSS 2f
XMP1A bp1 ab1 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP1B bp1 bb1 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN1A bn1 ab1 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN1B bn1 bb1 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP1 bp1 VSS 3f
CWN1 bn1 VSS 3f
XMP2A bp2 ab2 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP2B bp2 bb2 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN2A bn2 ab2 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN2B bn2 bb2 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP2 bp2 VSS 4f
CWN2 bn2 VSS 4f
XMP3A bp3 ab3 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP3B bp3 bb3 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN3A bn3 ab3 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN3B bn3 bb3 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP3 bp3 VSS 6f
CWN3 bn3 VSS 6f
XMP4A bp4 ab4 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP4B bp4 bb4 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN4A bn4 ab4 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN4B bn4 bb4 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP4 bp4 VSS 10f
CWN4 bn4 VSS 10f
XMP5A bp5 ab5 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; under 10 kohm, far below the divider
XMP5B bp5 bb5 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN5A bn5 ab5 VTH VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
XMN5B bn5 bb5 VTL VDD sky130_fd_pr__pfet_01v8_lvt w=1 l=0.35 ad=0.29 as=0.29 pd=2.58 ps=2.58 ; as XMP0A
CWP5 bp5 VSS 18f
CWN5 bn5 VSS 18f

* UNIT ARRAY
* 2 um x 2 um units, 9.25 fF each. Separate instances, so that each unit draws its own mismatch.
* bit 0, 1 per side
XCP0_1 TRP bp0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN0_1 TRN bn0 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 1, 2 per side
XCP1_1 TRP bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP1_2 TRP bp1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN1_1 TRN bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN1_2 TRN bn1 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 2, 4 per side
XCP2_1 TRP bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_2 TRP bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_3 TRP bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP2_4 TRP bp2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN2_1 TRN bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN2_2 TRN bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN2_3 TRN bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN2_4 TRN bn2 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 3, 8 per side
XCP3_1 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_2 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_3 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_4 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_5 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_6 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_7 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP3_8 TRP bp3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_1 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_2 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_3 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_4 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_5 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_6 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_7 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN3_8 TRN bn3 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 4, 16 per side
XCP4_1 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_2 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_3 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_4 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_5 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_6 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_7 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_8 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_9 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_10 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_11 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_12 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_13 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_14 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_15 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP4_16 TRP bp4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_1 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_2 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_3 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_4 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_5 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_6 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_7 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_8 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_9 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_10 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_11 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_12 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_13 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_14 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_15 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN4_16 TRN bn4 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
* bit 5, 32 per side
XCP5_1 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_2 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_3 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_4 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_5 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_6 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_7 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_8 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_9 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_10 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_11 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_12 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_13 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_14 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_15 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_16 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_17 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_18 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_19 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_20 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_21 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_22 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_23 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_24 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_25 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_26 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_27 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_28 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_29 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_30 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_31 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCP5_32 TRP bp5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_1 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_2 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_3 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_4 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_5 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_6 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_7 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_8 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_9 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_10 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_11 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_12 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_13 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_14 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_15 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_16 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_17 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_18 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_19 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_20 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_21 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_22 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_23 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_24 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_25 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_26 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_27 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_28 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_29 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_30 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_31 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2
XCN5_32 TRN bn5 sky130_fd_pr__cap_mim_m3_1 w=2 l=2

.ends trimdac
