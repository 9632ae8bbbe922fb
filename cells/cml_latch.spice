* CML D latch
.subckt cml_latch DP DN CKP CKN QP QN VBN VDD VSS

* tail, 0.4 mA from VBN
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=32 l=0.5 ad=9.28 as=9.28 pd=64.58 ps=64.58

* clock pair
* lvt so the tail keeps 0.15 V at a 0.87 V clock common mode; 8 um steers 0.4 mA on 0.3 V differential
XMCT TRACK CKP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMCH HOLD CKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* data pair
XMDP QN DP TRACK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMDN QP DN TRACK VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* hold pair
XMHP QN QP HOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMHN QP QN HOLD VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* loads
XLP VDD MIDP QP VSS cml_load
XLN VDD MIDN QN VSS cml_load

* estimated wire loads until the block is drawn
Cw_qp QP VSS 4f
Cw_qn QN VSS 4f
Cw_track TRACK VSS 2f
Cw_hold HOLD VSS 2f
Cw_tail TAIL VSS 3f
.ends cml_latch
