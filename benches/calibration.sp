* Calibration through the SAR logic, against a sweep of the codes
.param vref_shift=0
.param t_release=25n t_sweep=800n t_step=25n
.param t_stop={t_sweep + 32*t_step + 1n}
.csparam vdd_c={vdd}
.csparam t_sweep_c={t_sweep}
.csparam t_step_c={t_step}
.csparam t_stop_c={t_stop}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references, VREF taken from the VDD pin, IREF started with EN
Iref IREF 0 pwl(0 0 {t_release} 0 {t_release+1n} 20u)
Rref IREF 0 1meg
Vref VDD VREF {0.4 - vref_shift}

* 50 MHz calibration clock through 1 kohm, running throughout
Vclk CLKS 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk CLKS CAL_CLK 1k

* reset released and EN raised together in the clock's low phase
Vrst RSTS 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst RSTS RST_N 1k
Ren RSTS EN 1k

* SAR logic in Icarus, its output 300 ps after the clock as from a flip-flop
aread [CAL_CLK RST_N EN CMP] [clk_d rst_n_d en_d cmp_d] to_logic
asar [clk_d rst_n_d en_d cmp_d] [sar4_d sar3_d sar2_d sar1_d sar0_d sar_cal_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["prescaler_cal.vvp"] delay=300p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* code sweep after the search, one code each t_step from 0 to 31, CAL low
Vsweep SWEEPS 0 pwl(0 0 {t_sweep} 0 {t_sweep+100p} {vdd})
Vs4 S4 0 pulse(0 {vdd} {t_sweep+16*t_step} 100p 100p {16*t_step-100p} {32*t_step})
Vs3 S3 0 pulse(0 {vdd} {t_sweep+8*t_step} 100p 100p {8*t_step-100p} {16*t_step})
Vs2 S2 0 pulse(0 {vdd} {t_sweep+4*t_step} 100p 100p {4*t_step-100p} {8*t_step})
Vs1 S1 0 pulse(0 {vdd} {t_sweep+2*t_step} 100p 100p {2*t_step-100p} {4*t_step})
Vs0 S0 0 pulse(0 {vdd} {t_sweep+t_step} 100p 100p {t_step-100p} {2*t_step})
asweep [SWEEPS S4 S3 S2 S1 S0] [sweep_d s4_d s3_d s2_d s1_d s0_d] to_logic

* hand the drivers from the SAR to the sweep
ahold4 [sar4_d ~sweep_d] held4_d gate_and
ahold3 [sar3_d ~sweep_d] held3_d gate_and
ahold2 [sar2_d ~sweep_d] held2_d gate_and
ahold1 [sar1_d ~sweep_d] held1_d gate_and
ahold0 [sar0_d ~sweep_d] held0_d gate_and
aholdc [sar_cal_d ~sweep_d] cal_d gate_and
amux4 [held4_d s4_d] code4_d gate_or
amux3 [held3_d s3_d] code3_d gate_or
amux2 [held2_d s2_d] code2_d gate_or
amux1 [held1_d s1_d] code1_d gate_or
amux0 [held0_d s0_d] code0_d gate_or
.model gate_and d_and rise_delay=1p fall_delay=1p
.model gate_or d_or rise_delay=1p fall_delay=1p

* logic levels with 100 ps edges
* ivlng hands every 1 to XSPICE as unknown here, so unknown drives high. The SAR is reset from
* time zero, so no true unknown reaches the bridges.
adrive [code4_d code3_d code2_d code1_d code0_d cal_d done_d] [L4 L3 L2 L1 L0 LCAL DONE] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p

* output buffers of the logic into the bias block and comparator
XB4 L4 0 0 VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XB3 L3 0 0 VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XB2 L2 0 0 VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XB1 L1 0 0 VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XB0 L0 0 0 VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBCAL LCAL 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_2
Cdone DONE 0 5f

* bias and comparator, as in the swing bench
XBIAS IREF CODE4 CODE3 CODE2 CODE1 CODE0 CAL EN VBN VMID VREP VDD 0 bias
XCMP VREP VREF CAL_CLK CAL CMP VDD 0 strongarm
XCMPLOAD CAL_CLK CMP 0 0 VDD VDD CMPQ sky130_fd_sc_hd__dfxtp_1

* the other blocks' tail gates on VBN, which slow its settling after a code step
Cvbn_load VBN 0 5p

.save v(VDD) v(VREP) v(VREF) v(CAL_CLK) v(RST_N) v(DONE) v(CAL) v(CMP)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0)

.control
tran 100p $&t_stop_c 0 100p

* time from reset release to DONE
let half = vdd_c/2
meas tran t_release WHEN v(RST_N)=$&half RISE=1
meas tran t_done WHEN v(DONE)=$&half RISE=1
let time_ns = (t_done - t_release)*1e9
echo "time_ns = $&time_ns"

* the SAR's code, held until the sweep starts
let t_read = t_sweep_c - 2n
meas tran code4_v FIND v(CODE4) AT=$&t_read
meas tran code3_v FIND v(CODE3) AT=$&t_read
meas tran code2_v FIND v(CODE2) AT=$&t_read
meas tran code1_v FIND v(CODE1) AT=$&t_read
meas tran code0_v FIND v(CODE0) AT=$&t_read
meas tran cal_v FIND v(CAL) AT=$&t_read
echo "code_v = $&code4_v $&code3_v $&code2_v $&code1_v $&code0_v"
echo "cal_v = $&cal_v"

* replica swing at the end of each sweep step, and 5 ns earlier for its settling
let swing = v(VDD) - v(VREP)
let code = 0
while code < 32
  let t_read = t_sweep_c + (code + 1)*t_step_c - 0.5n
  meas tran swing_v FIND swing AT=$&t_read
  let t_early = t_read - 5n
  meas tran swing_early FIND swing AT=$&t_early
  echo "sweep $&code $&swing_v $&swing_early"
  let code = code + 1
end
.endc
.end
