* Model bench: drawn 4/5 core at a trim code
* The model bench puts .param lines for code, ckamp and fin ahead of this file.

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* bias at the trim code, CAL low
Iref IREF 0 20u
Rref IREF 0 1meg
Rcal CAL 0 1k
Vc4 C4S 0 {vdd*(floor((code+0.5)/16) - 2*floor((code+0.5)/32))}
Vc3 C3S 0 {vdd*(floor((code+0.5)/8) - 2*floor((code+0.5)/16))}
Vc2 C2S 0 {vdd*(floor((code+0.5)/4) - 2*floor((code+0.5)/8))}
Vc1 C1S 0 {vdd*(floor((code+0.5)/2) - 2*floor((code+0.5)/4))}
Vc0 C0S 0 {vdd*(floor(code+0.5) - 2*floor((code+0.5)/2))}
Rc4 C4S CODE4 1k
Rc3 C3S CODE3 1k
Rc2 C2S CODE2 1k
Rc1 C1S CODE1 1k
Rc0 C0S CODE0 1k
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VDD VBN VMID VREP VDD 0 bias

* input buffer with no input, for the clock's common mode at this code
Vbufin BUFIN 0 {vdd/2}
XREF BUFIN BUFIN REFP REFN VDD VBN VDD 0 inbuf

* clock, ckamp a side about that common mode, through 100 ohm a side
* The stiff source keeps the input buffer's pole out of the figure, so the
* search finds the core's own limit.
Bckp CKPS 0 V = 0.5*(v(REFP)+v(REFN)) + {ckamp}*sin(6.283185307*{fin}*time)
Bckn CKNS 0 V = 0.5*(v(REFP)+v(REFN)) - {ckamp}*sin(6.283185307*{fin}*time)
Rckp CKPS CKP 100
Rckn CKNS CKN 100

* mode control, low for 20 input periods, then high
Vm MS 0 pulse(0 {vdd} {20/fin} 100p 100p 1 2)
Vmn MNS 0 pulse({vdd} 0 {20/fin} 100p 100p 1 2)
Rm MS M 1k
Rmn MNS MN 1k

* core with the toggle stage and converter behind it
.include cells/toggle.spice
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle
XCONV B0P B0N VDD B0 VBN VDD 0 cml2cmos

* start in state 000 with FF1's master set
.ic v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}
