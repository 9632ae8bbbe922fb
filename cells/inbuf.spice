* AC-coupled input buffer
.subckt inbuf INP INN CKP CKN EN VBN VDD VSS

* gate bias divider, cut from VDD while EN is low
* 0.65 VDD leaves the tail 0.42 V at tt and 0.25 V at ss_cold, for about 50 uA
* The 4 um switch adds about 1 kohm to the 80 kohm top leg, 0.2% of the bias.
XMBIASEN DIVIDER_TOP ENB VDD VDD sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XRBT DIVIDER_TOP VBIAS VSS sky130_fd_pr__res_high_po w=0.35 l=14
XRBB VBIAS VSS VSS sky130_fd_pr__res_high_po w=0.35 l=30.7
XCB VBIAS VSS sky130_fd_pr__cap_mim_m3_1 w=10 l=10

* enable inverter
XMIENP ENB EN VDD VDD sky130_fd_pr__pfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
XMIENN ENB EN VSS VSS sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 ad=0.145 as=0.145 pd=1.58 ps=1.58

* coupling and gate resistors
* 1.8 pF against about 0.2 pF of gate keeps 87% of the input at 2.5 GHz
XCCP INP GP sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCCN INN GN sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XRGP VBIAS GP VSS sky130_fd_pr__res_high_po w=0.35 l=20
XRGN VBIAS GN VSS sky130_fd_pr__res_high_po w=0.35 l=20

* tail, 2 mA from VBN in four sections
* 41 um sections put the clock common mode at VDD - 0.6 to 0.65 V once trimmed, which keeps the
* core tails 0.15 V up at the crossing, and still give 0.177 V a side at 0.2 Vpp and ss_hot
XMT1 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMT2 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMT3 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58
XMT4 TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=41 l=0.5 ad=11.89 as=11.89 pd=82.58 ps=82.58

* input pair
* lvt, eight fingers of 9 um with the drains shared between fingers
* The shared drains halve the junction load on CKP and CKN, which gives 5% more clock at 0.2 Vpp.
* Wider pairs only add gate and drain capacitance.
XMP CKN GP TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=2.32 ps=20.9
XMN CKP GN TAIL VSS sky130_fd_pr__nfet_01v8_lvt w=72 l=0.15 nf=8 ad=10.44 as=13.05 pd=2.32 ps=20.9

* loads, one unit beside two in series a side
* 667 ohm drops 0.7 V at 1.05 mA, and more resistance puts the pole of the six clock pairs below 2.5 GHz
* The loads tie straight to VDD: a common-mode drop resistor took 30 mV from the core tails at the crossing.
XLP1 VDD MIDP1 CKP VSS cml_load
XLP2 VDD MIDP2 SERP VSS cml_load
XLP3 SERP MIDP3 CKP VSS cml_load
XLN1 VDD MIDN1 CKN VSS cml_load
XLN2 VDD MIDN2 SERN VSS cml_load
XLN3 SERN MIDN3 CKN VSS cml_load

* estimated wire loads until the block is drawn
Cw_gp GP VSS 3f
Cw_gn GN VSS 3f
Cw_tail TAIL VSS 5f
Cw_ckp CKP VSS 10f
Cw_ckn CKN VSS 10f
Cw_serp SERP VSS 1f
Cw_sern SERN VSS 1f
Cw_vbias VBIAS VSS 2f
Cw_divider_top DIVIDER_TOP VSS 1f
Cw_enb ENB VSS 1f
Cw_midp1 MIDP1 VSS 1f
Cw_midp2 MIDP2 VSS 1f
Cw_midp3 MIDP3 VSS 1f
Cw_midn1 MIDN1 VSS 1f
Cw_midn2 MIDN2 VSS 1f
Cw_midn3 MIDN3 VSS 1f
.ends inbuf
