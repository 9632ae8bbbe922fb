* CML D latch
.subckt cml_latch DP DN CKP CKN QP QN VBN VDD VSS

* tail, 0.4 mA from VBN
* L = 1 halves the current's pull by the clock level, which moved the held swing 20 to 27 mV between
* the smallest and largest clock, and with 51 um it has three times the old tail's area for matching.
* At L = 1 the models give 36% more current per W/L than at 0.5, so 51 um keeps the trim code centred.
* six drawn 8.5 um fingers
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58

* clock pair
* lvt so the tail keeps 0.15 V at the clock crossing with slow transistors, low passives and -40 C
* 14 um takes 11 mV off the pair's gate-source voltage against 12 um, for the tails' headroom at -40 C,
* and costs the input buffer 4% of its clock at 0.2 Vpp; 16 um would cost 8%
XMCT TRACK CKP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMCH HOLD CKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* data pair
* 6 um steers the tail on a 0.4 V input and keeps the driving node light
XMDP QN DP TRACK VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58
XMDN QP DN TRACK VSS sky130_fd_pr__nfet_01v8 w=6 l=0.15 ad=1.74 as=1.74 pd=12.58 ps=12.58

* hold pair
* 8 um keeps the overdrive low, so the off device stays below threshold despite its body effect and holding restores the full swing
XMHP QN QP HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHN QP QN HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
XLP VDD MIDP QP VSS cml_load
XLN VDD MIDN QN VSS cml_load

* load dummies
* the drawn end segments of the load row, both heads tied to VDD
XRD1 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
XRD2 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
.ends cml_latch
