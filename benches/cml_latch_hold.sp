* CML latch held swing
.param ckamp=0.15 ckdrop=0.63

* supply and bias
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58

* clock held in the hold phase
Vckp CKP 0 {vdd-ckdrop-ckamp}
Vckn CKN 0 {vdd-ckdrop+ckamp}

* data against the held state
Vdp DPS 0 {vdd-0.4}
Vdn DNS 0 {vdd}
Rdp DPS DP 1k
Rdn DNS DN 1k

XL DP DN CKP CKN QP QN VBN VDD 0 cml_latch
.ic v(QP)={vdd} v(QN)={vdd-0.4}
.save v(QP) v(QN) v(xl.tail) v(xl.hold) v(xl.track) v(VBN)
.tran 5p 3n

.control
run

* read the held outputs and the stack voltages
meas tran qp FIND v(QP) AT=3n
meas tran qn FIND v(QN) AT=3n
let swing = (qp-qn)*1000
echo "held_swing_mv = $&swing"
meas tran vtail FIND v(xl.tail) AT=3n
meas tran vhold FIND v(xl.hold) AT=3n
meas tran vbn FIND v(VBN) AT=3n
.endc
.end
