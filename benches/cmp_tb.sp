Comparator offset and decision time

* supplies
Vlv lv_source 0 {vdd_lv}
Rlv lv_source vdd_lv 1

* strobe
Vclk clk_source 0 PWL(0 0 1n 0 1.5n {vdd_lv})
Rclk clk_source clk 1k

* inputs as floating divider taps
Vinp inp_source 0 0.3
Rinp inp_source inp 100k
Cinp inp 0 1.7p $ estimate, divider tap
Vinn inn_source 0 0.3
Rinn inn_source inn 100k
Cinn inn 0 1.7p $ estimate, replica tap

* device under test
Xdut inp inn clk en az out vdd_lv 0 cmp
Ren en 0 1k
Raz az 0 1k
Cout out 0 20f $ estimate, wire and sequencer input

* decision
Bdiff diff 0 V=v(xdut.o2)-v(xdut.o1)
Bmag mag 0 V=abs(v(xdut.o2)-v(xdut.o1))

.control
set num_threads=1
save clk diff mag vdd_lv

* read the corner
op
setplot const
let vlv = op1.v(vdd_lv)
let half = vlv/2
destroy op1
let cm_max = -1
let cm_index = 0

* sweep the common mode
while cm_index <= 20
  let cm = 0.05*cm_index
  let low = -0.03
  let high = 0.03

  * bisect the flip point
  let valid = 1
  let step = 0
  while step < 14
    let mid = (low + high)/2
    if step = 0
      let mid = low
    end
    if step = 1
      let mid = high
    end
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 10p 11n
    let final = v(diff)[length(v(diff)) - 1]
    setplot const
    let final = tran1.final
    destroy tran1
    if abs(final) < half
      let valid = 0
    end
    if step = 0
      if final > 0
        let valid = 0
      end
    end
    if step = 1
      if final < 0
        let valid = 0
      end
    end
    if step > 1
      if final > 0
        let high = mid
      else
        let low = mid
      end
    end
    let step = step + 1
  end
  let vos = 1000*(low + high)/2

  * time both decisions 1 mV off the flip point
  let slowest = 0
  let correct = valid
  foreach side -1 1
    let mid = (low + high)/2 + $side*0.001
    let vp = cm + mid/2
    let vn = cm - mid/2
    alter vinp dc = vp
    alter vinn dc = vn
    tran 10p 11n
    let final = v(diff)[length(v(diff)) - 1]
    let strobe = vecmin(time + (v(clk) lt const.half))
    let decided = vecmin(time + (v(mag) lt const.half))
    let tdec = decided - strobe
    setplot const
    let final = tran1.final
    let tdec = tran1.tdec
    destroy tran1
    if final*$side < half
      let correct = 0
    end
    if tdec > slowest
      let slowest = tdec
    end
  end
  let tdec_ns = 1e9*slowest

  * report this common mode
  let whole = floor(cm + 0.001)
  let tenth = floor(10*(cm - whole) + 0.5)
  set whole = "$&whole"
  set tenth = "$&tenth"
  if valid
    if cm_index % 2 = 0
      echo "vos_mv_cm{$whole}p{$tenth} = $&vos"
      echo "tdec_ns_cm{$whole}p{$tenth} = $&tdec_ns"
    end
  end
  if correct
    if slowest < 5n
      let cm_max = cm
    end
  end
  let cm_index = cm_index + 1
end

if cm_max >= 0
  echo "cm_max_v = $&cm_max"
end
.endc

.end
