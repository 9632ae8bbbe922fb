* CML OR latch
.subckt cml_latch_or A B VMID CKP CKN QP QN VBN VDD VSS

* tail, 0.4 mA from VBN, sized as in cml_latch
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT5 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58
XMT6 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=8.5 l=1 ad=2.465 as=2.465 pd=17.58 ps=17.58

* clock pair
* lvt and sized as in cml_latch
XMCT TRACK CKP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMCH HOLD CKN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58

* OR inputs against VMID
* 14 um inputs against a 28 um reference steer 95% of the tail to the reference with both inputs low
* and 85% to the inputs with one high, at tt and at ss 85 C. The wide reference keeps the tracking
* swing above 85% of the held swing over mismatch, where 12 um against 20 um fell to 325 mV.
XMA QN A TRACK VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMB QN B TRACK VSS sky130_fd_pr__nfet_01v8 w=14 l=0.15 ad=4.06 as=4.06 pd=28.58 ps=28.58
XMR QP VMID TRACK VSS sky130_fd_pr__nfet_01v8 w=28 l=0.15 ad=8.12 as=8.12 pd=56.58 ps=56.58

* hold pair
* 8 um as in cml_latch, so holding restores the full swing
XMHP QN QP HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
XMHN QP QN HOLD VSS sky130_fd_pr__nfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58

* loads
XLP VDD MIDP QP VSS cml_load
XLN VDD MIDN QN VSS cml_load

* load dummies
* the drawn end segments of the load row, both heads tied to VDD
XRD1 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
XRD2 VDD VDD VSS sky130_fd_pr__res_high_po_2p85 l=3.17
.ends cml_latch_or
