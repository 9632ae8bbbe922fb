* Prescaler top level
.subckt prescaler INP INN MC EN OUT IREF VREF CAL_CLK CAL CMP CODE4 CODE3 CODE2 CODE1 CODE0 VDD VSS

* input buffer and 4/5 core
XIN INP INN CKP CKN EN VBN VDD VSS inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD VSS core45

* /32 counter
XTOG Q2P Q2N B0P B0N VBN VDD VSS toggle
XCONV B0P B0N EN B0 VBN VDD VSS cml2cmos
XCNT B0 MC EN M MN B4 VDD VSS async16

* output retimed to B0's falling edge
XRETIME B4 B0P B0N EN OUT VBN VDD VSS retime

* bias, replica and comparator
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL EN VBN VMID VREP VDD VSS bias
XCMP VREP VREF CAL_CLK CAL CMP VDD VSS strongarm

* estimated wire loads between blocks
Cw_ckp CKP VSS 8f
Cw_ckn CKN VSS 8f
Cw_q2p Q2P VSS 6f
Cw_q2n Q2N VSS 6f
Cw_b0p B0P VSS 4f
Cw_b0n B0N VSS 4f
Cw_b0 B0 VSS 4f
Cw_b4 B4 VSS 4f
Cw_m M VSS 6f
Cw_mn MN VSS 6f
Cw_vbn VBN VSS 20f
Cw_vmid VMID VSS 10f
Cw_vrep VREP VSS 4f
Cw_en EN VSS 10f
.ends prescaler
