* OR latch steering while tracking
.param ckamp=0.15 va=0 vb=0 ckdrop=0.63

* supply and bias
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
Vmid VMID 0 {vdd-0.2}

* clock held in the track phase
Vckp CKP 0 {vdd-ckdrop+ckamp}
Vckn CKN 0 {vdd-ckdrop-ckamp}

* inputs, 1 for high
Va AS 0 {vdd-0.4+0.4*va}
Vb BS 0 {vdd-0.4+0.4*vb}
Ra AS A 1k
Rb BS B 1k

XL A B VMID CKP CKN QP QN VBN VDD 0 cml_latch_or
.save v(QP) v(QN) v(VDD)
.op

.control
run

* split the tail between the two loads
let dp = v(VDD)-v(QP)
let dn = v(VDD)-v(QN)
let steer = 100*dp/(dp+dn)
let swing = 1000*(v(QP)-v(QN))
echo "ref_share_pct = $&steer"
echo "track_swing_mv = $&swing"
.endc
.end
