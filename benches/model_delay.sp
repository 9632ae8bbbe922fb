* Model bench: latch delays in the drawn core against code and supply
.param code=13 ckamp=0.3 fin=2.5e9 fsecond=4e9 dcode=4 dvdd=0.05 from_point=0 to_point=5
.csparam code_c={code}
.csparam vdd_c={vdd}
.csparam fin_c={fin}
.csparam fsecond_c={fsecond}
.csparam from_c={from_point}
.csparam to_c={to_point}
.csparam dcode_c={dcode}
.csparam dvdd_c={dvdd}
.include benches/model_core.cir
.save v(CKP) v(CKN) v(Q2P) v(Q2N) v(B0P) v(B0N) v(B0)
+ v(xcore.m1p) v(xcore.m1n) v(xcore.q1p) v(xcore.q1n) v(xcore.m2p) v(xcore.m2n)
+ v(xcore.m3p) v(xcore.m3n) v(xcore.q3p) v(xcore.q3n) i(Vsup)

.control
* run the trim code and supply, then a code step and a supply step either side, then a faster clock
let base_code = code_c
let base_vdd = vdd_c
let step_code = dcode_c
let step_vdd = dvdd_c
let codes = vector(6)
let vdds = vector(6)
let frequencies = vector(6)
let codes[0] = base_code
let codes[1] = base_code - step_code
let codes[2] = base_code + step_code
let codes[3] = base_code
let codes[4] = base_code
let vdds[0] = base_vdd
let vdds[1] = base_vdd
let vdds[2] = base_vdd
let vdds[3] = base_vdd - step_vdd
let vdds[4] = base_vdd + step_vdd
let codes[5] = base_code
let vdds[5] = base_vdd
let frequencies = frequencies + fin_c
let frequencies[5] = fsecond_c
set wr_singlescale
set wr_vecnames
option numdgt=9
let point = from_c
set point = "$&point"
let final_point = to_c
set final_point = "$&final_point"
while $point <= $final_point
  let code_now = const.codes[$point]
  let vdd_now = const.vdds[$point]
  let fin_now = const.frequencies[$point]
  alterparam code = $&code_now
  alterparam vdd = $&vdd_now
  alterparam fin = $&fin_now
  reset
  echo "delay point $point: code = $&code_now vdd = $&vdd_now fin = $&fin_now"
  let tstep = 1/(80*fin_now)
  let tstop = 52/fin_now
  tran $&tstep $&tstop 0 $&tstep
  let ckd = v(CKP) - v(CKN)
  let m1 = v(xcore.m1p) - v(xcore.m1n)
  let q1 = v(xcore.q1p) - v(xcore.q1n)
  let m2 = v(xcore.m2p) - v(xcore.m2n)
  let q2 = v(Q2P) - v(Q2N)
  let m3 = v(xcore.m3p) - v(xcore.m3n)
  let q3 = v(xcore.q3p) - v(xcore.q3n)
  let b0d = v(B0P) - v(B0N)
  let b0 = v(B0)
  let ckp = v(CKP)
  let idd = -i(Vsup)
  wrdata delay_$point ckd ckp m1 q1 m2 q2 m3 q3 b0d b0 idd
  let next = $point + 1
  set point = "$&next"
end
echo "model_delay done"
quit 0
.endc
.end
