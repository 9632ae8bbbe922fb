* Model bench: input buffer's gain into the drawn core
.param code=13
.csparam vdd_c={vdd}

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

* input buffer into the drawn core, a unit differential signal at the source
Vinp INPS 0 {vdd/2} ac 0.5
Vinn INNS 0 {vdd/2} ac -0.5
Rinp INPS INP 100
Rinn INNS INN 100
XIN INP INN CKP CKN VDD VBN VDD 0 inbuf
Rm M 0 1k
Rmn MN VDD 1k
XCORE CKP CKN M MN Q2P Q2N VMID VBN VDD 0 core45

* the core's state 000, so that the operating point has one answer
.nodeset v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}

.control
op
ac dec 20 1e8 4e10
let gain = abs(v(CKP) - v(CKN))
if length(gain) < 20
  echo "model_buffer: AC run failed"
  quit 1
end
set wr_singlescale
set wr_vecnames
option numdgt=9
wrdata bias_ac gain
echo "model_buffer done"
quit 0
.endc
.end
