* 4/5 core alone, divide by 4 and by 5
.param fin=2.5e9
.param tper={1/fin}
.param tswitch={32*tper}
.param tstop={72*tper}

* supply
Vdd VDDP 0 {vdd}
Rdd VDDP VDD 0.5
Vicore VDD VDDC 0

* clock level of the input buffer at each corner with 0.5 Vpp in (core45_tt, schematic)
* A deck sees no corner name, so the corner is told apart by its supply and temperature:
* tt 1.8 V 27 C, ss_cold 1.62 V -40 C, ss_hot 1.62 V 85 C, ff_cold 1.98 V -40 C.
* The open-circuit amplitude is set so that the schematic core sees the buffer's amplitude.
Bdrop DROP 0 V = temper < 0 ? ({vdd} < 1.7 ? 0.629 : 0.654) : ({vdd} < 1.7 ? 0.637 : 0.641)
Bamp AMP 0 V = temper < 0 ? ({vdd} < 1.7 ? 0.496 : 0.534) : ({vdd} < 1.7 ? 0.450 : 0.499)
Rdrop DROP 0 1meg
Ramp AMP 0 1meg

* clock through the buffer's load, one unit beside two in series (667 ohm a side)
Bckp CKPS 0 V = {vdd} - V(DROP) + V(AMP)*sin(6.283185307*{fin}*TIME)
Bckn CKNS 0 V = {vdd} - V(DROP) - V(AMP)*sin(6.283185307*{fin}*TIME)
Rckp CKPS CKP 667
Rckn CKNS CKN 667

* VBN from a bench current into the diode, standing in for the trim code at each corner
Bref VDD VBN I = temper < 0 ? ({vdd} < 1.7 ? 0.452m : 0.574m) : ({vdd} < 1.7 ? 0.433m : 0.487m)
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB1 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30
XCB2 VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* VMID from a load unit's midpoint at 0.4 mA
XLM VDD VMID VMBOT 0 cml_load
Imid VMBOT 0 0.4m
XCM VDD VMID sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* mode control, low for 32 periods, then high
Vm MS 0 pulse(0 {vdd} {tswitch} 100p 100p 1 2)
Vmn MNS 0 pulse({vdd} 0 {tswitch} 100p 100p 1 2)
Rm MS M 1k
Rmn MNS MN 1k

.include cells/cml_load.spice
.include cells/cml_latch.spice
.include cells/cml_latch_or.spice
.include cells/mode_buf.spice
.include cells/core45.spice
.include cells/toggle.spice

XCORE CKP CKN M MN Q2P Q2N VMID VBN VDDC 0 core45
XTOG Q2P Q2N B0P B0N VBN VDD 0 toggle

* start in state 000 with FF1's master set
.ic v(xcore.q1p)={vdd-0.4} v(xcore.q1n)={vdd} v(Q2P)={vdd-0.4} v(Q2N)={vdd}
+ v(xcore.q3p)={vdd-0.4} v(xcore.q3n)={vdd}
+ v(xcore.m1p)={vdd} v(xcore.m1n)={vdd-0.4} v(xcore.m2p)={vdd-0.4} v(xcore.m2n)={vdd}
+ v(xcore.m3p)={vdd-0.4} v(xcore.m3n)={vdd}

.csparam tpc={tper}
.csparam finc={fin}
.csparam vddc={vdd}
.csparam tswc={tswitch}
.save v(CKP) v(CKN) v(Q2P) v(Q2N) i(Vicore)
.tran 2p {tstop}

.control
run
let q2d = v(Q2P)-v(Q2N)

* compare each Q2 period with 4 input periods while M is low
let worst = 0
let td = 4*tpc
let k = 1
meas tran tlast WHEN q2d=0 RISE=1 TD=$&td
while k < 6
  let k = k + 1
  meas tran tnext WHEN q2d=0 RISE=$&k TD=$&td
  let err = abs((tnext-tlast)*finc - 4)
  if err > worst
    let worst = err
  end
  let tlast = tnext
end

* then with 5 while M is high, after the first Q2 period
let td = tswc + 4*tpc
let k = 1
meas tran tlast WHEN q2d=0 RISE=1 TD=$&td
while k < 6
  let k = k + 1
  meas tran tnext WHEN q2d=0 RISE=$&k TD=$&td
  let err = abs((tnext-tlast)*finc - 5)
  if err > worst
    let worst = err
  end
  let tlast = tnext
end
echo "modulus_error = $&worst"

* read the clock level at the core and the core's current
let ckcm = (v(CKP)+v(CKN))/2
let tend = 72*tpc
meas tran ckcmavg AVG ckcm FROM=$&td TO=$&tend
meas tran ckpmax MAX v(CKP) FROM=$&td TO=$&tend
meas tran ckpmin MIN v(CKP) FROM=$&td TO=$&tend
meas tran icore AVG i(Vicore) FROM=$&td TO=$&tend
let ck_cm_drop = vddc-ckcmavg
let ck_amp = (ckpmax-ckpmin)/2
let core_ma = icore*1000
echo "clock_cm_below_vdd_v = $&ck_cm_drop"
echo "clock_amp_v = $&ck_amp"
echo "core_idd_ma = $&core_ma"
.endc
.end
