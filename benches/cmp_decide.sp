Comparator decision time at 1 mV from its trip
* supplies
Vlv lv_source 0 {vdd_lv}
Rlv lv_source vdd_lv 1

* sequencer
* EN rises first, AZ stores the offset with both inputs at the common mode, and
* the strobe comes 60 ns after AZ falls, as in a test cycle.
Vaz az_source 0 PWL(0 0 10n 0 10.5n {vdd_lv} 100n {vdd_lv} 100.5n 0)
Raz az_source az 1k
Ven en_source 0 PWL(0 0 2n 0 2.5n {vdd_lv})
Ren en_source en 1k
Vclk clk_source 0 PWL(0 0 160n 0 160.5n {vdd_lv} 180n {vdd_lv} 180.5n 0)
Rclk clk_source clk 1k

* inputs
* REFS sits at the common mode and TAP steps by the input after AZ, each
* behind the divider's 1.3 pF.
Vcm cm 0 0.03
Vstep inp_source cm PWL(0 0 120n 0 121n 1m)
Rinp inp_source inp 1k
Cinp inp 0 1.3p
Rinn cm inn 1k
Cinn inn 0 1.3p

* device under test
Xdut inp inn clk en az cmp_out vdd_lv 0 cmp
Cseq cmp_out 0 20f $ estimate, wire and sequencer input

.option method=gear
.control
set num_threads=1
save clk cmp_out vdd_lv
let modes = vector(2)
let modes[0] = 0.03
let modes[1] = 0.66
let worst = 0
let right = 0

* find the trip at each common mode, then strobe 1 mV either side of it
let point = 0
while point < 2
  alter vcm dc = modes[point]
  let low = -5m
  let high = 5m
  let step = 0
  while step < 10
    if step < 8
      let overdrive = (low + high)/2
    else
      let sign = 2*(step - 8) - 1
      let overdrive = (low + high)/2 - sign*1m
    end
    alter @vstep[pwl] = [ 0 0 120n 0 121n $&overdrive ]
    tran 0.05n 172n
    let half = v(vdd_lv)[0]/2
    let read = mean(time lt 170n)*length(time)
    let passed = v(cmp_out)[read] gt half
    meas tran strobe when v(clk)=half rise=1 td=150n
    if step < 8
      if passed
        let high = overdrive
      else
        let low = overdrive
      end
    else
      if sign < 0
        if passed
          meas tran output when v(cmp_out)=half rise=1 td=150n
          let delay = 1e9*(output - strobe)
          if delay > worst
            let worst = delay
          end
          let right = right + 1
        end
      else
        if passed = 0
          let right = right + 1
        end
      end
    end
    setplot const
    let low = tran1.low
    let high = tran1.high
    let worst = tran1.worst
    let right = tran1.right
    destroy tran1
    let step = step + 1
  end
  let trip_mv = 1000*(low + high)/2
  if point = 0
    echo "trip_mv_cm0p03 = $&trip_mv"
  else
    echo "trip_mv_cm0p66 = $&trip_mv"
  end
  let point = point + 1
end

* report only when every strobe either side of the trip is right
echo "right_decisions = $&right"
if right = 4
  echo "decide_ns = $&worst"
end
.endc
.end
