* CML D latch
.subckt cml_latch DP DN CKP CKN QP QN VBN VDD VSS

* tail, 0.4 mA from VBN
* 34 um against the 40 um VBN diode centres the trim code (8 to 24 over the corners and crossings),
* and the smaller DAC current lifts the input buffer's common mode for the clock pair
* written as the drawn 8.5 um fingers, which carry about 1% less than one wide device in the models
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58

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
.ends cml_latch
