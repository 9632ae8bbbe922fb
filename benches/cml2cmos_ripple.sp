* CML to CMOS converter supply ripple test
.param fin=312.5e6 ripple=0.05 ibias=0.5m

* supply with series ripple source
Vdd VDDS 0 {vdd}
Vripple VDDP VDDS pulse(0 0 2n 0.5n 0.5n 4.5n 10n)
Rdd VDDP VDD 0.5

* bias
Iref VDD VBN {ibias}
XMB VBN VBN 0 0 sky130_fd_pr__nfet_01v8 w=50 l=0.75 ad=14.5 as=14.5 pd=100.58 ps=100.58
XCB VBN 0 sky130_fd_pr__cap_mim_m3_1 w=30 l=30

* CML input referred to VDD through the 1 kohm of a CML load
Vinp INPS VDD pulse(0 -0.4 0 40p 40p {0.5/fin-40p} {1/fin})
Vinn INNS VDD pulse(-0.4 0 0 40p 40p {0.5/fin-40p} {1/fin})
Rinp INPS INP 1k
Rinn INNS INN 1k
Cinp INP 0 5f
Cinn INN 0 5f

* converter
XDUT INP INN VDD OUT VBN VDD 0 cml2cmos

* next stage load: the counter's clock inverter and decode gates
XLOAD1 OUT 0 0 VDD VDD LOADA sky130_fd_sc_hd__inv_1
XLOAD2 OUT VDD 0 0 VDD VDD LOADB sky130_fd_sc_hd__nand2_4
XLOAD3 OUT VDD 0 0 VDD VDD LOADC sky130_fd_sc_hd__nand2_1
Cw_b0 OUT 0 3f

.csparam vddc={vdd}
.csparam ripplec={ripple}
.csparam ibiasc={ibias}
.save v(OUT) v(VDD) v(INP) v(INN) i(Vdd)
.tran 2p 46n

.control
let thr = vddc/2

* run clean, then with the ripple
echo "cml2cmos_ripple: clean run"
run

* measure delay and current on the clean run
let vdiff = v(inp)-v(inn)
meas tran delay_rise trig vdiff val=0 rise=2 targ v(out) val=$&thr rise=2
meas tran delay_fall trig vdiff val=0 fall=2 targ v(out) val=$&thr fall=2
let delay_rise_ps = delay_rise*1e12
let delay_fall_ps = delay_fall*1e12
meas tran iavg avg i(vdd) from=4n to=42.4n
let idd_ma = -iavg*1000-ibiasc*1000
echo "delay_rise_ps = $&delay_rise_ps"
echo "delay_fall_ps = $&delay_fall_ps"
echo "idd_ma = $&idd_ma"
let low = -ripplec/2
let high = ripplec/2
alter @vripple[pulse] = [ $&low $&high 2e-9 0.5e-9 0.5e-9 4.5e-9 10e-9 ]
echo "cml2cmos_ripple: run with ripple"
run
meas tran vdd_pp pp v(vdd) from=4n
let ripple_mv = vdd_pp*1000
echo "ripple_mv = $&ripple_mv"

* compare each edge between the two runs
set rmin = 1
set rmax = -1
set fmin = 1
set fmax = -1
set found = 0
set k = 1
repeat 12
  setplot tran1
  let ta = -1
  let tfa = -1
  meas tran ta when v(out)=$&thr rise=$k from=4n
  meas tran tfa when v(out)=$&thr fall=$k from=4n
  set ta = $&ta
  set tfa = $&tfa
  setplot tran2
  let tb = -1
  let tfb = -1
  meas tran tb when v(out)=$&thr rise=$k from=4n
  meas tran tfb when v(out)=$&thr fall=$k from=4n
  if ($ta > 0) & (tb > 0)
    let dr = (tb - $ta)*1e12
    echo "rising edge $k moves by $&dr ps"
    if dr < $rmin
      set rmin = $&dr
    end
    if dr > $rmax
      set rmax = $&dr
    end
    let count = $found + 1
    set found = $&count
  end
  if ($tfa > 0) & (tfb > 0)
    let df = (tfb - $tfa)*1e12
    echo "falling edge $k moves by $&df ps"
    if df < $fmin
      set fmin = $&df
    end
    if df > $fmax
      set fmax = $&df
    end
    let count = $found + 1
    set found = $&count
  end
  setplot tran1
  let next = $k + 1
  set k = $&next
end
let edges = $found
let rise_pp = $rmax - $rmin
let fall_pp = $fmax - $fmin
let edge_pp = max(rise_pp, fall_pp)
echo "edges_compared = $&edges"
echo "rise_pp_ps = $&rise_pp"
echo "fall_pp_ps = $&fall_pp"
echo "edge_pp_ps = $&edge_pp"
.endc
.end
