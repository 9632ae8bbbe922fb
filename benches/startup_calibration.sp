* Whole prescaler from reset, calibration through the SAR logic into division
.param fin=2.5e9 vin_pp=0.5
.param t_release=25n t_stop=870n
.csparam vdd_c={vdd}
.csparam fin_c={fin}
.csparam t_stop_c={t_stop}

* supply through 0.5 ohm
Vsup VSUP 0 {vdd}
Rsup VSUP VDD 0.5

* references, VREF taken from the VDD pin
Iref IREF 0 pwl(0 0 {t_release} 0 {t_release+1n} 20u)
Rref IREF 0 1meg
Vref VDD VREF 0.4

* differential sine through 100 ohm a side, running from the start
Vinp INPS 0 sin(0 {vin_pp/4} {fin})
Vinn INNS 0 sin(0 {-vin_pp/4} {fin})
Rinp INPS INP 100
Rinn INNS INN 100

* 50 MHz calibration clock through 1 kohm, running throughout
Vclk CLKS 0 pulse(0 {vdd} 10n 100p 100p 9.9n 20n)
Rclk CLKS CAL_CLK 1k

* reset released and EN raised together in the clock's low phase
Vrst RSTS 0 pwl(0 0 {t_release} 0 {t_release+100p} {vdd})
Rrst RSTS RST_N 1k
Ren RSTS EN 1k

* SAR logic in Icarus, its output 300 ps after the clock as from a flip-flop
aread [CAL_CLK RST_N EN CMP] [clk_d rst_n_d en_d cmp_d] to_logic
asar [clk_d rst_n_d en_d cmp_d] [code4_d code3_d code2_d code1_d code0_d cal_d done_d] sar
.model sar d_cosim simulation="ivlng" sim_args=["prescaler_cal.vvp"] delay=300p
.model to_logic adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=1p fall_delay=1p

* logic levels with 100 ps edges
* ivlng hands every 1 to XSPICE as unknown here, so unknown drives high. The SAR is reset from
* time zero, so no true unknown reaches the bridges.
adrive [code4_d code3_d code2_d code1_d code0_d cal_d done_d] [L4 L3 L2 L1 L0 LCAL DONE] to_level
.model to_level dac_bridge out_low=0 out_high={vdd} out_undef={vdd} t_rise=100p t_fall=100p

* output buffers of the logic, and its flip-flop on CMP
XB4 L4 0 0 VDD VDD CODE4 sky130_fd_sc_hd__buf_2
XB3 L3 0 0 VDD VDD CODE3 sky130_fd_sc_hd__buf_2
XB2 L2 0 0 VDD VDD CODE2 sky130_fd_sc_hd__buf_2
XB1 L1 0 0 VDD VDD CODE1 sky130_fd_sc_hd__buf_2
XB0 L0 0 0 VDD VDD CODE0 sky130_fd_sc_hd__buf_2
XBCAL LCAL 0 0 VDD VDD CAL sky130_fd_sc_hd__buf_2
XCMPLOAD CAL_CLK CMP 0 0 VDD VDD CMPQ sky130_fd_sc_hd__dfxtp_1
Cdone DONE 0 5f

.include cells/core45.spice
.include cells/toggle.spice
.include cells/async16.spice
.include cells/retime.spice
.include cells/prescaler.spice
XDUT INP INN MC EN OUT IREF VREF CAL_CLK CAL CMP CODE4 CODE3 CODE2 CODE1 CODE0 VDD 0 prescaler

* modulus control through 1 kohm, low from the second OUT rising edge after DONE, as from a swallow
* counter clocked by OUT, whose two flip-flops are OUT's load
XFIRST OUT DONE 0 0 VDD VDD FIRST sky130_fd_sc_hd__dfxtp_1
XSECOND OUT FIRST 0 0 VDD VDD SECOND sky130_fd_sc_hd__dfxtp_1
XMC SECOND 0 0 VDD VDD MCS sky130_fd_sc_hd__inv_1
Rmc MCS MC 1k


.save v(VDD) v(OUT) v(MC) v(CAL_CLK) v(RST_N) v(DONE) v(CAL) v(CMP) v(xdut.vmid) v(xdut.vrep) v(xdut.vbn)
+ v(CODE4) v(CODE3) v(CODE2) v(CODE1) v(CODE0) i(Vsup)

.control
tran 5p $&t_stop_c 0 10p

* calibration
let half = vdd_c/2
meas tran t_release WHEN v(RST_N)=$&half RISE=1
meas tran t_done WHEN v(DONE)=$&half RISE=1
let time_ns = (t_done - t_release)*1e9
echo "time_ns = $&time_ns"
let t_read = t_done + 5n
meas tran code4_v FIND v(CODE4) AT=$&t_read
meas tran code3_v FIND v(CODE3) AT=$&t_read
meas tran code2_v FIND v(CODE2) AT=$&t_read
meas tran code1_v FIND v(CODE1) AT=$&t_read
meas tran code0_v FIND v(CODE0) AT=$&t_read
echo "code_v = $&code4_v $&code3_v $&code2_v $&code1_v $&code0_v"

* VMID and VREP below VDD, while calibrating and while dividing after DONE
let vmid_drop = v(VDD) - v(xdut.vmid)
let vrep_drop = v(VDD) - v(xdut.vrep)
let t_cal_end = t_done - 1n
let t_div_start = t_done + 20n
meas tran vmid_cal_min MIN vmid_drop FROM=$&t_release TO=$&t_cal_end
meas tran vmid_cal_max MAX vmid_drop FROM=$&t_release TO=$&t_cal_end
meas tran vmid_div_min MIN vmid_drop FROM=$&t_div_start TO=$&t_stop_c
meas tran vmid_div_max MAX vmid_drop FROM=$&t_div_start TO=$&t_stop_c
meas tran vmid_div_avg AVG vmid_drop FROM=$&t_div_start TO=$&t_stop_c
meas tran vrep_cal_min MIN vrep_drop FROM=$&t_release TO=$&t_cal_end
meas tran vrep_cal_max MAX vrep_drop FROM=$&t_release TO=$&t_cal_end
echo "vmid_cal_v = $&vmid_cal_min $&vmid_cal_max"
echo "vmid_div_v = $&vmid_div_min $&vmid_div_max $&vmid_div_avg"
echo "vrep_cal_v = $&vrep_cal_min $&vrep_cal_max"

* supply current while dividing
meas tran idd_avg AVG i(Vsup) FROM=$&t_div_start TO=$&t_stop_c
echo "idd_v = $&idd_avg"

* waveforms for the OUT edges and the kicks
set wr_singlescale
set wr_vecnames
option numdgt=12
let out = v(OUT)
let mc = v(MC)
let clk = v(CAL_CLK)
let done = v(DONE)
let vmid = v(xdut.vmid)
let vrep = v(xdut.vrep)
let vdd_pin = v(VDD)
let vbn = v(xdut.vbn)
let cmp = v(CMP)
let cal = v(CAL)
wrdata startup.txt out mc clk done vmid vrep vdd_pin vbn cmp cal
.endc
.end
