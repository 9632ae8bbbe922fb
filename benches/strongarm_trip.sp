* StrongARM trip point, delay, current and kickback
.param period=20n

* supply through 0.5 ohm; the load flip-flop has its own
Vsupply SUPPLY 0 {vdd}
Rsupply SUPPLY VDD 0.5
Vload LOAD_SUPPLY 0 {vdd}

* fixed input at VDD - 0.4 V behind 1 kohm, as VREP behind its load
Einp INP_BASE 0 VDD 0 1
Vinp INP_BASE INP_LEVEL 0.4
Rinp INP_LEVEL INP 1k
Cinp INP 0 20f

* VREF: -20 mV, +20 mV, -20 mV steps, then a ramp from -10 to +10 mV and back, 0.2 mV a cycle
Eref REF_BASE 0 VDD 0 1
Vref REF_BASE REF_LEVEL 0.4
Vramp REF_SOURCE REF_LEVEL PWL(0 -20m 55n -20m 55.1n 20m 95n 20m 95.1n -20m 135n -20m 135.1n -10m 2135n 10m 4135n -10m)
Rref REF_SOURCE INN 50

* 50 MHz clock and enable, 100 ps edges through 1 kohm
Vclock CLOCK_SOURCE 0 PULSE(0 {vdd} 10n 100p 100p {period/2 - 100p} {period})
Rclock CLOCK_SOURCE CLK 1k
Ven EN_SOURCE 0 {vdd}
Ren EN_SOURCE EN 1k

Xdut INP INN CLK EN OUT VDD 0 strongarm

* SAR input flip-flop as the load
Xload CLOCK_SOURCE OUT 0 0 LOAD_SUPPLY LOAD_SUPPLY LOAD_Q sky130_fd_sc_hd__dfxtp_1

.control
save clk out inp inn ref_source inp_level xdut.inp_filtered xdut.inn_filtered vsupply#branch
echo "strongarm_trip: transient, steps then a slow ramp of VREF"
option trtol=1
tran 20p 4140n 0 0.5n
meas tran vdd_level find v(inp_level) at=1n
let mid = (vdd_level + 0.4) / 2

* delays at 20 mV overdrive, falling at the 70 ns edge and rising at the 110 ns edge
meas tran delay_fall trig v(clk) val=mid rise=4 targ v(out) val=mid td=60n fall=1
meas tran delay_rise trig v(clk) val=mid rise=6 targ v(out) val=mid td=100n rise=1

* trip points on the ramp up and down
meas tran t_up when v(out)=mid td=140n fall=1
meas tran t_down when v(out)=mid td=2140n rise=1
let offset = v(ref_source) - v(inp_level)
let edge_up = floor((t_up - 10n) / 20n) * 20n + 10.05n
meas tran trip_up find offset at=t_up
meas tran trip_down find offset at=t_down

* kickback in the steady cycle from 29 to 49 ns
meas tran inp_max max v(inp) from=29n to=49n
meas tran inp_min min v(inp) from=29n to=49n
meas tran inpf_max max v(xdut.inp_filtered) from=29n to=49n
meas tran inpf_min min v(xdut.inp_filtered) from=29n to=49n
let differential = v(xdut.inp_filtered) - v(xdut.inn_filtered)
meas tran diff_max max differential from=29n to=49n
meas tran diff_min min differential from=29n to=49n

* average current over the ramps, clock gate included
meas tran supply_avg avg i(vsupply) from=135n to=4135n

let trip_delay_ps = (t_up - edge_up) * 1e12
let trip_offset_mv = (trip_up + trip_down) / 2 * 1000
let hysteresis_mv = (trip_up - trip_down) * 1000
let delay_fall_ps = delay_fall * 1e12
let delay_rise_ps = delay_rise * 1e12
let kick_input_mv = (inp_max - inp_min) * 1000
let kick_filtered_mv = (inpf_max - inpf_min) * 1000
let kick_differential_mv = (diff_max - diff_min) * 1000
let current_ma = -supply_avg * 1000
echo "trip_offset_mv = $&trip_offset_mv"
echo "hysteresis_mv = $&hysteresis_mv"
echo "delay_fall_ps = $&delay_fall_ps"
echo "delay_rise_ps = $&delay_rise_ps"
echo "trip_delay_ps = $&trip_delay_ps"
echo "kick_input_mv = $&kick_input_mv"
echo "kick_filtered_mv = $&kick_filtered_mv"
echo "kick_differential_mv = $&kick_differential_mv"
echo "current_ma = $&current_ma"
.endc
.end
