Comparator offset after storage, systematic shift and kickback

* divider ratio the tester assumes
.param k_nom = 0.0737

* supplies
Vlv lv_source 0 {vdd_lv}
Rlv lv_source vdd_lv 1

* sequencer
* One test cycle: AZ inside DIV_RST, DIV_RST released 10 ns before OUT
* rises, the strobe 30 ns into the level.
Vrst rst_source 0 PWL(0 {vdd_lv} 120n {vdd_lv} 120.5n 0)
Rrst rst_source div_rst 1k
Vaz az_source 0 PWL(0 0 10n 0 10.5n {vdd_lv} 100n {vdd_lv} 100.5n 0)
Raz az_source az 1k
Ven en_source 0 PWL(0 0 2n 0 2.5n {vdd_lv})
Ren en_source en 1k
Vclk clk_source 0 PWL(0 0 160n 0 160.5n {vdd_lv} 180n {vdd_lv} 180.5n 0)
Rclk clk_source clk 1k

* pulser output
Vlevel level 0 0
Vshape shape 0 PWL(0 0 130n 0 132n 1)
Bdrive drive 0 V=v(level)*v(shape)
Rpulser drive out 150
Ccmut out 0 2p

* tester reference pin
Vtester tester 0 0.03
Rpin tester vref 50
Cpin vref 0 20p

* device under test
Xdiv out tap vref refs div_rst vdd_lv 0 tdiv
Xdut tap refs clk en az cmp_out vdd_lv 0 cmp
Cseq cmp_out 0 20f $ estimate, wire and sequencer input

* noise copy on fixed inputs
Vlvq vdd_quiet 0 {vdd_lv}
Vcm quiet_inn 0 0.03
Vquiet quiet_inp quiet_inn 0 ac 1
Xquiet quiet_inp quiet_inn 0 vdd_quiet 0 quiet_out vdd_quiet 0 cmp

* latch decision
Bdecided decided 0 V=v(vdd_lv) - min(v(xdut.o1), v(xdut.o2))
Bdiff diff 0 V=v(tap) - v(refs)

.option method=gear
.control
set num_threads=1
save cmp_out decided diff tap refs vdd_lv
let k_nom = 0.0737
let references = vector(2)
let references[0] = 0.03
let references[1] = 0.66

* read the corner
tran 0.1n 1n
let half = v(vdd_lv)[0]/2
setplot const
let half = tran1.half
destroy tran1

* search each common mode
let point = 0
while point < 2
  let vref = references[point]
  alter vtester dc = vref
  let nominal = vref/k_nom
  let low = nominal - 0.01/k_nom
  let high = nominal + 0.01/k_nom

  * bisect the output level at the flip
  let valid = 1
  let step = 0
  while step < 13
    let level = (low + high)/2
    if step = 0
      let level = low
    end
    if step = 1
      let level = high
    end
    alter vlevel dc = level
    tran 0.1n 200n
    let read = mean(time lt 185n)*length(time)
    let passed = v(cmp_out)[read] gt half
    let before = mean(time lt 159n)*length(time)
    let pending = (v(decided) lt half) + (time lt 160n)
    let moment = vecmin(time + (pending gt 0))
    let landing = mean(time lt moment)*length(time)
    let offset = 1000*v(diff)[before]
    let kick = 1000*(v(diff)[landing] - v(diff)[before])
    let divider = 1000*(k_nom*level - v(tap)[before] + v(refs)[before] - vref)
    setplot const
    let passed = tran1.passed
    let offset = tran1.offset
    let kick = tran1.kick
    let divider = tran1.divider
    destroy tran1
    if step = 0
      if passed
        let valid = 0
      end
    end
    if step = 1
      if passed = 0
        let valid = 0
      end
    end
    if step > 1
      if passed
        let high = level
      else
        let low = level
      end
    end
    let step = step + 1
  end

  * report this common mode
  if valid
    let error = 1000*(k_nom*(low + high)/2 - vref)
    if point = 0
      echo "vos_mv_cm0p03 = $&offset"
      echo "divider_mv_cm0p03 = $&divider"
      echo "error_mv_cm0p03 = $&error"
      echo "kick_mv_cm0p03 = $&kick"
    else
      echo "vos_mv_cm0p66 = $&offset"
      echo "divider_mv_cm0p66 = $&divider"
      echo "error_mv_cm0p66 = $&error"
      echo "kick_mv_cm0p66 = $&kick"
    end
  end
  let point = point + 1
end

* estimate the noise
* The preamplifier's output noise from 1 MHz up is divided by its gain at
* 1 MHz. AZ every cycle removes what lies lower, and the latch's own noise is
* left out.
delete all
noise v(xquiet.c1, xquiet.c2) vquiet dec 20 1meg 10g
setplot noise1
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise2
let noise_uv = 1e6*onoise_total/noise1.gain
echo "noise_uv_cm0p03 = $&noise_uv"
alter vcm dc = 0.66
noise v(xquiet.c1, xquiet.c2) vquiet dec 20 1meg 10g
setplot noise3
let gain = onoise_spectrum[0]/inoise_spectrum[0]
setplot noise4
let noise_uv = 1e6*onoise_total/noise3.gain
echo "noise_uv_cm0p66 = $&noise_uv"

* settle with EN low
* One strobe sets the SR latch, which the operating point leaves metastable.
alter vlevel dc = 0
alter @ven[pwl] = [ 0 0 1u 0 ]
alter @vaz[pwl] = [ 0 0 1u 0 ]
alter @vrst[pwl] = [ 0 0 1u 0 ]
alter @vclk[pwl] = [ 0 0 10n 0 10.5n 1.8 30n 1.8 30.5n 0 ]
save i(vlv)
tran 1n 2u
let idle_na = -1e9*i(vlv)[length(time) - 1]
echo "idle_na = $&idle_na"

.endc

.end
