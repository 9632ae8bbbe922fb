* Synchronous 4/5 core
.subckt core45 CKP CKN M MN Q2P Q2N VMID VBN VDD VSS

* FF1, D = Q2 nor Q3
* the OR master's outputs are swapped to give the NOR
XF1M Q2P Q3P VMID CKN CKP M1N M1P VBN VDD VSS cml_latch_or
XF1S M1P M1N CKP CKN Q1P Q1N VBN VDD VSS cml_latch

* FF2, D = Q1
XF2M Q1P Q1N CKN CKP M2P M2N VBN VDD VSS cml_latch
XF2S M2P M2N CKP CKN Q2P Q2N VBN VDD VSS cml_latch

* FF3, D = Q2 and M
* Q2N nor MB is Q2 and M, since MB is low when M is high
XF3M Q2N MB VMID CKN CKP M3N M3P VBN VDD VSS cml_latch_or
XF3S M3P M3N CKP CKN Q3P Q3N VBN VDD VSS cml_latch

* mode level
XMODE M MN MB VBN VDD VSS mode_buf
.ends core45
