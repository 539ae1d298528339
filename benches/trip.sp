Test channel trip points

* divider ratio the tester assumes
.param k_nom = 0.0737

* cycle timing
* Each level is held for one period of the CMUT's motional arm (120.5 ns) and
* cycles repeat every 2.5 periods, so the arm carries almost no current at
* each reset and what is left cancels from one cycle to the next.
.param period = 301.25n
.param per_screen = 20

* supplies
Vlv lv_source 0 {vdd_lv}
Rlv lv_source vdd_lv 1
Vvdd vdd_ref 0 {vdd}

* sequencer
* DIV_RST rises four TCK periods after the level has returned to ground, AZ
* sits inside it and falls 1.5 periods before it, DIV_RST falls one period
* before the level rises, and the strobe comes 30 ns into the level (where S1
* falls). CMP_OUT is read on the next TCK edge. EN stays high throughout.
Vrst rst_source 0 PWL(0 {vdd_lv} 5n {vdd_lv} 5.5n 0 180n 0 180.5n {vdd_lv} {period} {vdd_lv}) r=0
Rrst rst_source div_rst 1k
Vaz az_source 0 PWL(0 0 190n 0 190.5n {vdd_lv} 290n {vdd_lv} 290.5n 0 {period} 0) r=0
Raz az_source az 1k
Ven en_source 0 PWL(0 0 1n 0 1.5n {vdd_lv})
Ren en_source en 1k
Vclk clk_source 0 PWL(0 0 45n 0 45.5n {vdd_lv} 65n {vdd_lv} 65.5n 0 {period} 0) r=0
Rclk clk_source clk 1k

* level schedule
* Cycle 0 of each screen is a dummy with no pulse while VREF moves; cycles 1
* to 19 step the level upwards.
Bcycle cycle 0 V=floor(time/{period})
Bscreen screen 0 V=floor(v(cycle)/{per_screen})
Bstep step 0 V=v(cycle) - {per_screen}*v(screen)
Boffset offset 0 V=pwl(v(step), 0,0, 1,-15, 2,-10, 3,-7, 4,-5, 5,-4, 6,-3, 7,-2, 8,-1, 9,-0.5, 10,0,
+ 11,0.5, 12,1, 13,2, 14,3, 15,4, 16,5, 17,7, 18,10, 19,15)
Bground ground 0 V=pwl(v(step), 0,0, 1,0.02, 2,0.04, 3,0.05, 4,0.06, 5,0.07, 6,0.08, 7,0.085, 8,0.09, 9,0.095,
+ 10,0.1, 11,0.105, 12,0.11, 13,0.115, 14,0.12, 15,0.13, 16,0.14, 17,0.15, 18,0.16, 19,0.18)
Blevel level 0 V=v(step) < 0.5 ? 0 : v(screen) < 0.5 ? {0.95*vdd}*(1 + 0.01*v(offset))
+ : v(screen) < 1.5 ? {1.75*vdd}*(1 + 0.01*v(offset)) : {vdd}*v(ground)

* pulser output
Vshape shape 0 PWL(0 0 15n 0 17n 1 135.5n 1 137.5n 0 {period} 0) r=0
Bdrive drive 0 V=v(level)*v(shape)
Rpulser drive out 150

* bench CMUT
Ccmut out 0 2p
Rarm out arm1 2k
Larm arm1 arm2 0.92m
Carm arm2 0 0.4p

* tester reference pin
Vtester tester 0 PWL(0 {k_nom*0.95*vdd} {per_screen*period - 140n} {k_nom*0.95*vdd}
+ {per_screen*period - 90n} {k_nom*1.75*vdd} {2*per_screen*period - 140n} {k_nom*1.75*vdd}
+ {2*per_screen*period - 90n} {k_nom*0.1*vdd})
Rpin tester vref 50
Cpin vref 0 20p

* device under test
Xdiv out tap vref refs div_rst vdd_lv 0 tdiv
Xcmp tap refs clk en az cmp_out vdd_lv 0 cmp
Cseq cmp_out 0 20f $ estimate, wire and sequencer input

* latch decision
Bdecided decided 0 V=v(vdd_lv) - min(v(xcmp.o1), v(xcmp.o2))

.option method=gear
.control
set num_threads=1
save out tap refs cmp_out decided vdd_ref vdd_lv
tran 0.2n 18.1u

* constants
let vdd = v(vdd_ref)[0]
let half = v(vdd_lv)[0]/2
let period = 301.25n
let per_screen = 20
let settings = vector(3)
let settings[0] = 0.95*vdd
let settings[1] = 1.75*vdd
let settings[2] = 0.1*vdd
let levels = vector(19)
let decisions = vector(19)
let kick_worst = 0

* read every cycle
let screen = 0
while screen < 3
  let nearest = 1e9
  let step = 1
  while step < per_screen
    let start = (per_screen*screen + step)*period
    let strobe = start + 45.25n
    let index = mean(time lt strobe)*length(time)
    let levels[step - 1] = v(out)[index]
    let read = mean(time lt start + 55n)*length(time)
    let decisions[step - 1] = v(cmp_out)[read] gt half

    * kickback of this strobe
    let before = mean(time lt strobe - 1n)*length(time)
    let pending = (v(decided) lt half) + (time lt strobe)
    let moment = vecmin(time + (pending gt 0))
    let landing = mean(time lt moment)*length(time)
    if landing > length(time) - 1
      let landing = length(time) - 1
    end
    let kick = 1000*((v(tap)[landing] - v(refs)[landing]) - (v(tap)[before] - v(refs)[before]))
    let distance = abs(v(out)[index] - settings[screen])
    if distance < nearest
      let nearest = distance
      let kick_here = kick
    end
    let step = step + 1
  end
  if abs(kick_here) > abs(kick_worst)
    let kick_worst = kick_here
  end

  * interpolate the flip
  let zeros = floor(19.5 - 19*mean(decisions))
  if zeros > 0
    if zeros < 19
      let trip = (levels[zeros - 1] + levels[zeros])/2
      if screen = 0
        let supply_err_pct = 100*(trip/settings[0] - 1)
        echo "supply_err_pct = $&supply_err_pct"
      end
      if screen = 1
        let doubled_err_pct = 100*(trip/settings[1] - 1)
        echo "doubled_err_pct = $&doubled_err_pct"
      end
      if screen = 2
        let ground_ratio = trip/vdd
        echo "ground_ratio = $&ground_ratio"
      end
    end
  end
  let screen = screen + 1
end
echo "kick_mv = $&kick_worst"
.endc

.end
