* CML OR latch
.subckt cml_latch_or A B VMID CKP CKN QP QN VBN VDD VSS

* tail, 0.4 mA from VBN, sized as in cml_latch
* written as the drawn 8.5 um fingers, which carry about 1% less than one wide device in the models
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=0.5 ad=2.465 as=2.465 pd=17.58 ps=17.58

* clock pair
* lvt and sized as in cml_latch
XMCT TRACK CKP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMCH HOLD CKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* OR inputs against VMID
* 12 um inputs against a 20 um reference steer 93% of the tail to the reference with both inputs low
* (89% of the held swing) and 87% to the inputs with one high, at tt and at ss 85 C
XMA QN A TRACK VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMB QN B TRACK VSS sky130_fd_pr__nfet_01v8 w=12 l=0.15 ad=3.48 as=3.48 pd=24.58 ps=24.58
XMR QP VMID TRACK VSS sky130_fd_pr__nfet_01v8 w=20 l=0.15 ad=5.8 as=5.8 pd=40.58 ps=40.58

* hold pair
* 8 um as in cml_latch, so holding restores the full swing
XMHP QN QP HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHN QP QN HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
XLP VDD MIDP QP VSS cml_load
XLN VDD MIDN QN VSS cml_load
.ends cml_latch_or
