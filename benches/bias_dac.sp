* Bias DAC code sweep, replica swing and VBN settling
.param code_first=12 code_second=13 code_third=15 code_fourth=16
.func bit(x, k) {floor((x + 0.5) / pow(2, k)) - 2 * floor((x + 0.5) / pow(2, k + 1))}

* supply through 0.5 ohm, with a 50 mV step at 125 ns
Vsupply SUPPLY 0 {vdd}
Vstep SUPPLY_STEP SUPPLY PWL(0 0 125n 0 125.5n 0.05)
Rsupply SUPPLY_STEP VDD 0.5

* IREF drawn from the pin
Iref IREF 0 20u
Rref IREF 0 1meg

* code bits, set by the sweep source CODE and stepped by STEP1..STEP3 in the transient
Vcode CODE 0 0
Vstep1 STEP1 0 PWL(0 0 5n 0 5.1n 1)
Vstep2 STEP2 0 PWL(0 0 45n 0 45.1n 1)
Vstep3 STEP3 0 PWL(0 0 85n 0 85.1n 1)
Bweight0 WEIGHT0 0 V = 1 - v(step1)
Bweight1 WEIGHT1 0 V = v(step1) - v(step2)
Bweight2 WEIGHT2 0 V = v(step2) - v(step3)
Bcode4 CODE4_SOURCE 0 V = v(vdd) * (bit(v(code), 4) * v(weight0) + bit(code_second, 4) * v(weight1) + bit(code_third, 4) * v(weight2) + bit(code_fourth, 4) * v(step3))
Bcode3 CODE3_SOURCE 0 V = v(vdd) * (bit(v(code), 3) * v(weight0) + bit(code_second, 3) * v(weight1) + bit(code_third, 3) * v(weight2) + bit(code_fourth, 3) * v(step3))
Bcode2 CODE2_SOURCE 0 V = v(vdd) * (bit(v(code), 2) * v(weight0) + bit(code_second, 2) * v(weight1) + bit(code_third, 2) * v(weight2) + bit(code_fourth, 2) * v(step3))
Bcode1 CODE1_SOURCE 0 V = v(vdd) * (bit(v(code), 1) * v(weight0) + bit(code_second, 1) * v(weight1) + bit(code_third, 1) * v(weight2) + bit(code_fourth, 1) * v(step3))
Bcode0 CODE0_SOURCE 0 V = v(vdd) * (bit(v(code), 0) * v(weight0) + bit(code_second, 0) * v(weight1) + bit(code_third, 0) * v(weight2) + bit(code_fourth, 0) * v(step3))
Rcode4 CODE4_SOURCE CODE4 1k
Rcode3 CODE3_SOURCE CODE3 1k
Rcode2 CODE2_SOURCE CODE2 1k
Rcode1 CODE1_SOURCE CODE1 1k
Rcode0 CODE0_SOURCE CODE0 1k

* calibration flag
Vcal CAL_LEVEL 0 0
Bcal CAL_SOURCE 0 V = v(vdd) * v(cal_level)
Rcal CAL_SOURCE CAL 1k

Xdut IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL VDD VBN VMID VREP VDD 0 bias

* sense mirror with its drain held at VBN, reads the diode current
Esense SENSE 0 VBN 0 1
Vsense SENSE SENSE_DRAIN 0
XMsense SENSE_DRAIN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58

* tails of the other blocks (7.3 mA at nominal), drains 1.4 V below VDD
Etails TAILS 0 VDD 0 1
Vtails TAILS TAIL_DRAIN 1.4
XMtails TAIL_DRAIN VBN 0 0 sky130_fd_pr__nfet_01v8 w=584 l=0.5 ad=169.36 as=169.36 pd=1168.58 ps=1168.58

* comparator input filter and OR latch gates
XRfilter VREP VREP_FILTERED 0 sky130_fd_pr__res_high_po w=1 l=7
XCfilter VREP_FILTERED 0 sky130_fd_pr__cap_mim_m3_1 w=20 l=20
Cvmid VMID 0 40f

.control
save vbn vrep vrep_filtered vdd vmid iref xdut.clock_high xdut.rep_tail vsense#branch vsupply#branch

* sweep the code with CAL low, then high
echo "bias_dac: code sweep, CAL low"
dc vcode 0 31 1
let idiode = i(vsense)
let swing = v(vdd) - v(vrep)
let isupply = -i(vsupply)
let vmid_mv = (v(vmid) - v(vdd)) * 1000
let clock_drop = v(vdd) - v(xdut.clock_high)
let tail_vds = v(xdut.rep_tail)
echo "bias_dac: code sweep, CAL high"
alter vcal dc = 1
dc vcode 0 31 1
let swing = v(vdd) - v(vrep)
let isupply = -i(vsupply)
alter vcal dc = 0

* check both sweeps ran
if length(dc1.idiode) < 32
  echo "bias_dac: code sweep failed"
  quit
end
if length(dc2.swing) < 32
  echo "bias_dac: CAL sweep failed"
  quit
end

* current figures
let i_code0 = dc1.idiode[0] * 1000
let i_code13 = dc1.idiode[13] * 1000
let i_code31 = dc1.idiode[31] * 1000
let lsb = (dc1.idiode[31] - dc1.idiode[0]) / 31
let lsb_ua = lsb * 1e6
let dnl = 0
let k = 0
while k < 31
  let step = abs((dc1.idiode[k + 1] - dc1.idiode[k]) / lsb - 1)
  if step > dnl
    let dnl = step
  end
  let k = k + 1
end
let dnl_lsb = dnl

* swing figures
let swing13_mv = dc1.swing[13] * 1000
let half_lsb_mv = (dc1.swing[13] - dc2.swing[13]) * 1000
let swing_lsb_mv = (dc1.swing[31] - dc1.swing[0]) / 31 * 1000
* find the peak, then the code nearest 400 mV on the rising side, where the SAR works
let peak = 0
let k = 1
while k < 32
  if dc1.swing[k] > dc1.swing[peak]
    let peak = k
  end
  let k = k + 1
end
let best = 0
let k = 1
while k <= peak
  if abs(dc1.swing[k] - 0.4) < abs(dc1.swing[best] - 0.4)
    let best = k
  end
  let k = k + 1
end
let peak_code = peak
let peak_swing_mv = dc1.swing[peak] * 1000
let closest_code = best
let low = best - 1
let high = best + 1
if best = 0
  let low = 0
end
if best = 31
  let high = 31
end
let local_lsb = (dc1.swing[high] - dc1.swing[low]) / (high - low)
let half_lsb_ratio = (dc1.swing[best] - dc2.swing[best]) / local_lsb

* run the SAR on the CAL-high curve: keep a bit while the swing is below 400 mV
let trial_code = 0
let weight = 16
while weight >= 1
  let trial = trial_code + weight
  if dc2.swing[trial] < 0.4
    let trial_code = trial
  end
  let weight = weight / 2
end
let sar_code = trial_code

let vmid_minus_vdd_mv = dc1.vmid_mv[13]
let clock_drop_mv = dc1.clock_drop[13] * 1000
let replica_tail_vds_mv = dc1.tail_vds[13] * 1000
let supply_ma = dc1.isupply[13] * 1000
let supply_cal_ma = dc2.isupply[13] * 1000
echo "i_code0 = $&i_code0"
echo "i_code13 = $&i_code13"
echo "i_code31 = $&i_code31"
echo "lsb_ua = $&lsb_ua"
echo "dnl_lsb = $&dnl_lsb"
echo "swing13_mv = $&swing13_mv"
echo "swing_lsb_mv = $&swing_lsb_mv"
echo "half_lsb_mv = $&half_lsb_mv"
echo "closest_code = $&closest_code"
echo "half_lsb_ratio = $&half_lsb_ratio"
echo "peak_code = $&peak_code"
echo "peak_swing_mv = $&peak_swing_mv"
echo "sar_code = $&sar_code"
echo "vmid_minus_vdd_mv = $&vmid_minus_vdd_mv"
echo "clock_drop_mv = $&clock_drop_mv"
echo "replica_tail_vds_mv = $&replica_tail_vds_mv"
echo "supply_ma = $&supply_ma"
echo "supply_cal_ma = $&supply_cal_ma"

* sweep the supply at code 13
echo "bias_dac: supply sweep at code 13"
alter vcode dc = 13
dc vsupply 1.62 1.98 0.18
let idiode = i(vsense)
if length(idiode) < 3
  echo "bias_dac: supply sweep failed"
  quit
end
let i13_supply_pct = (idiode[2] - idiode[0]) / idiode[1] * 100
let ipin = 20u + v(iref) / 1meg
let iref_supply_pct = (ipin[2] - ipin[0]) / ipin[1] * 100
echo "i13_supply_pct = $&i13_supply_pct"
echo "iref_supply_pct = $&iref_supply_pct"

* step the code 12 to 13 at 5 ns, to 15 at 45 ns, to 16 at 85 ns, then the supply by 50 mV
echo "bias_dac: transient, code steps and supply step"
alter vcode dc = 12
tran 20p 165n
let swing = v(vdd) - v(vrep)
meas tran vbn_a find v(vbn) at=4.9n
meas tran vbn_b find v(vbn) at=44.9n
let vbn_63 = vbn_a + 0.632 * (vbn_b - vbn_a)
meas tran t63 when v(vbn) = vbn_63 td=5n cross=1
meas tran swing_b find swing at=44.9n
meas tran swing_d find swing at=124.9n
meas tran vbn_d find v(vbn) at=124.9n
meas tran vbn_step_max max v(vbn) from=125n to=165n
meas tran vbn_step_min min v(vbn) from=125n to=165n
meas tran vbn_e find v(vbn) at=164.9n
meas tran swing_e find swing at=164.9n

* settling to 1 mV of the filtered replica swing, as the comparator sees it
let filtered = v(vdd) - v(vrep_filtered)
meas tran filtered_b find filtered at=44.9n
meas tran filtered_d find filtered at=124.9n
let error13_mv = abs(filtered - filtered_b) * 1000 * (time lt 44.9n)
meas tran settle13 when error13_mv = 1 td=5n cross=last
let error16_mv = abs(filtered - filtered_d) * 1000 * (time lt 124.9n)
meas tran settle16 when error16_mv = 1 td=85n cross=last

let vbn_tau_ns = (t63 - 5.05n) * 1e9
let filtered_settle13_ns = (settle13 - 5.05n) * 1e9
let filtered_settle16_ns = (settle16 - 85.05n) * 1e9
let vbn_step_pct = max(abs(vbn_step_max - vbn_d), abs(vbn_d - vbn_step_min)) / vbn_d * 100
let vbn_step_dc_pct = (vbn_e - vbn_d) / vbn_d * 100
let swing_step_mv = (swing_e - swing_d) * 1000

echo "vbn_tau_ns = $&vbn_tau_ns"
echo "filtered_settle13_ns = $&filtered_settle13_ns"
echo "filtered_settle16_ns = $&filtered_settle16_ns"
echo "vbn_step_pct = $&vbn_step_pct"
echo "vbn_step_dc_pct = $&vbn_step_dc_pct"
echo "swing_step_mv = $&swing_step_mv"
.endc
.end
