* CML toggle stage
.subckt toggle CP CN B0P B0N VBN VDD VSS

* level shift buffer
* 0.3 mA tail from VBN, a 0.3 V swing a side is enough for the lvt clock pairs
XMT TAIL VBN VSS VSS sky130_fd_pr__nfet_01v8 w=24 l=0.5 ad=6.96 as=6.96 pd=48.58 ps=48.58
* 4 um steers the whole tail on the 0.4 V Q2 swing
XMP KN CP TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XMN KP CN TAIL VSS sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
XLP TOP MIDP KP VSS cml_load
XLN TOP MIDN KN VSS cml_load
* common-mode drop, one load unit and then three side by side (1.33 kohm)
* 0.28 mA x 1.33 kohm puts the clock high near VDD - 0.4 V and its common mode near VDD - 0.55 V.
* With 2 kohm the latch tails sat at 0.16 V at ss_hot, their current followed the supply and the
* B0 swing moved 30 mV peak to peak with 50 mV of ripple. 1.33 kohm takes B0's ripple from
* 12.4 to 12.0 ps at ss_hot against 1.67 kohm.
XCM1 VDD MIDC1 TOPC VSS cml_load
XCM2 TOPC MIDC2 TOP VSS cml_load
XCM3 TOPC MIDC3 TOP VSS cml_load
XCM4 TOPC MIDC4 TOP VSS cml_load

* divide by two, the slave opens while CP is low
XMASTER B0N B0P KP KN MP MN VBN VDD VSS cml_latch
XSLAVE MP MN KN KP B0P B0N VBN VDD VSS cml_latch

* estimated wire loads until the block is drawn
Cw_tail TAIL VSS 2f
Cw_kp KP VSS 5f
Cw_kn KN VSS 5f
Cw_top TOP VSS 2f
Cw_topc TOPC VSS 1f
Cw_midp MIDP VSS 1f
Cw_midn MIDN VSS 1f
Cw_midc1 MIDC1 VSS 1f
Cw_midc2 MIDC2 VSS 1f
Cw_midc3 MIDC3 VSS 1f
Cw_midc4 MIDC4 VSS 1f
* outputs with the latches' own 4 fF a side, which cml_latch no longer carries since the
* core is drawn; the latches' inner nodes (2 to 3 fF each) are left out
Cw_mp MP VSS 7f
Cw_mn MN VSS 7f
Cw_b0p B0P VSS 8f
Cw_b0n B0N VSS 8f
.ends toggle
