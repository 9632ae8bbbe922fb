* Input buffer small-signal gain into the core
.param fin=2.5e9

* supply and references
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XLM VDD VMID VMBOT 0 cml_load
Imid VMBOT 0 0.4m
Vm M 0 0
Vmn MN 0 {vdd}

* input, 1 V differential small signal through 100 ohm a side
Vinp INPS 0 dc {vdd/2} ac 0.5
Vinn INNS 0 dc {vdd/2} ac 0.5 180
Rinp INPS INP 100
Rinn INNS INN 100

.include cells/core45.spice
XIN INP INN CKP CKN VDD VBN VDD 0 inbuf
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
Cq2p Q2P 0 20f
Cq2n Q2N 0 20f

.csparam finc={fin}
.csparam vddc={vdd}
.control
* read the operating point
op
let cm_drop = vddc-(v(CKP)+v(CKN))/2
let tail_v = v(xin.tail)
echo "clock_cm_below_vdd_v = $&cm_drop"
echo "tail_v = $&tail_v"
* read the gain at the input frequency and well below it
let f1 = finc
let f2 = 2*finc
ac lin 3 $&f1 $&f2
let gdiff = mag(v(CKP)-v(CKN))
let ggate = mag(v(xin.gp)-v(xin.gn))
meas ac g_out FIND gdiff AT=$&finc
meas ac g_gate FIND ggate AT=$&finc
ac dec 2 10meg 100meg
let glow = mag(v(CKP)-v(CKN))
meas ac g_low FIND glow AT=100meg
.endc
.end
