* Mode control buffer
.subckt mode_buf M MN MB VBN VDD VSS

* tail, 0.2 mA from VBN, half a latch tail
* written as the drawn 8.5 um fingers, which carry about 1% less than one wide device in the models
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58

* switch pair
* M and MN swing rail to rail, so small devices steer the whole tail
XMM MB M TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
XMMN VDD MN TAIL VSS sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* load
* two load units in series carry half the latch current for the same 0.4 V drop, since MB sits on a 1.45 ns path
XLA VDD MIDA MBTOP VSS cml_load
XLB MBTOP MIDB MB VSS cml_load
.ends mode_buf
