* CML latch toggle test
.param fin=2.5e9 ckamp=0.15 ckdrop=0.63

* supply and bias
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Iref VDD VBN 0.5m
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB1 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* clock about the input buffer's common mode, per side through 100 ohm
Vckp CKPS 0 sin({vdd-ckdrop} {ckamp} {fin})
Vckn CKNS 0 sin({vdd-ckdrop} {-ckamp} {fin})
Rckp CKPS CKP 100
Rckn CKNS CKN 100

* master-slave toggle
XM QN QP CKP CKN MP MN VBN VDD 0 cml_latch
XS MP MN CKN CKP QP QN VBN VDD 0 cml_latch

.csparam vddc={vdd}
.csparam finc={fin}
.ic v(QP)={vdd} v(QN)={vdd-0.4} v(MP)={vdd} v(MN)={vdd-0.4}
.save v(QP) v(QN) v(MP) v(MN) v(xm.tail) v(xm.track) v(xm.hold) i(Vdd) v(CKP) v(CKN)
.tran 2p 8n

.control
run

* measure the toggle period, swing, headroom and current
let thr = vddc-0.2
meas tran tper TRIG v(QP) VAL=$&thr RISE=3 TARG v(QP) VAL=$&thr RISE=7
let ratio = tper/4*finc
echo "toggle_ratio = $&ratio"
meas tran qmax MAX v(QP) from=4n to=8n
meas tran qmin MIN v(QP) from=4n to=8n
let swing = (qmax-qmin)*1000
echo "swing_mv = $&swing"
meas tran tailmin MIN v(xm.tail) from=4n to=8n
echo "tail_min_v = $&tailmin"
let vdsc = v(xm.track)-v(xm.tail)
meas tran vdscmin MIN vdsc from=4n to=8n
echo "ckpair_vds_min_v = $&vdscmin"
meas tran iavg AVG i(Vdd) from=4n to=8n
let ima = -iavg*1000
echo "idd_ma = $&ima"
.endc
.end
