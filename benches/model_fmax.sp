* Model bench: transistor core's highest toggle frequency
.param code=13 ckamp=0.3 fin=2.5e9 flow=2e9 fhigh=12e9 steps=7
.csparam flow_c={flow}
.csparam fhigh_c={fhigh}
.csparam steps_c={steps}
.include benches/model_core.cir
.save v(Q2P) v(Q2N)

.control
* bisect on the input frequency with a fixed step count
let bound = flow_c
set low = "$&bound"
let bound = fhigh_c
set high = "$&bound"
let total = steps_c
set total = "$&total"
set step = 0
set first = 1
while $step <= $total
  if $first = 1
    let fin_now = $low
  else
    let fin_now = ($low + $high)/2
  end
  alterparam fin = $&fin_now
  reset
  let tper = 1/fin_now
  let tstep = tper/40
  let tstop = 55*tper
  tran $&tstep $&tstop 0 $&tstep
  let q2d = v(Q2P) - v(Q2N)

  * check three Q2 periods against 4 input periods with M low, then 5 with M high
  let worst = 10
  let td4 = 6*tper
  let td5 = 30*tper
  let t1 = -1
  let t4 = -1
  let t5 = -1
  let t8 = -1
  meas tran t1 WHEN q2d=0 RISE=1 TD=$&td4
  meas tran t4 WHEN q2d=0 RISE=4 TD=$&td4
  meas tran t5 WHEN q2d=0 RISE=1 TD=$&td5
  meas tran t8 WHEN q2d=0 RISE=4 TD=$&td5
  if t1 > 0
    if t4 > 0
      if t5 > 0
        if t8 > 0
          let worst = max(abs((t4 - t1)/(3*tper) - 4), abs((t8 - t5)/(3*tper) - 5))
        end
      end
    end
  end
  let works = worst lt 0.25
  echo "fmax step $step: fin = $&fin_now error = $&worst works = $&works"
  if $first = 1
    if works = 0
      echo "fmax: the core fails at the low end of the search"
      quit 1
    end
    set first = 0
  else
    if works = 1
      set low = "$&fin_now"
    else
      set high = "$&fin_now"
    end
    let next = $step + 1
    set step = "$&next"
  end
end
let fmax_ghz = $low/1e9
echo "transistor_fmax_ghz = $&fmax_ghz"
quit 0
.endc
.end
