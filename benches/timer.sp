* refresh timer period, start-up, supply current and tick width

* timer on a ramped supply, tick load on its own supply
vdd vdd 0 pwl(0 0 10u {vdd})
vload vload 0 pwl(0 0 10u {vdd})
xtimer tick vdd 0 refresh_timer
xload tick_b tick vload 0 sg13g2_inv_1
cload tick_b 0 5f

* gear stalls on the reference's self-cascode node (x) when the trip latch
* regenerates; first order with a tighter charge tolerance, more iterations and a
* 1e13 ohm shunt (0.13 pA a node) runs through and gives the intervals of trap
.option maxord=1 chgtol=1e-16 itl4=100 rshunt=1e13

.control
save v(vdd) v(tick) i(vdd)
* the run ends after the fall of the fourth tick from 9 us, or at 300 us: breakpoints halt it at each
* edge, and a run that has reached its end is not resumed, because a resume would start a new run
stop when time > 9u
tran 10n 300u 0 20n
let edges = 0
while edges < 4
  if time[length(time)-1] > 299.7u
    break
  end
  delete all
  stop when v(tick) < 0.3
  resume
  if time[length(time)-1] > 299.7u
    break
  end
  delete all
  stop when v(tick) > 0.8
  resume
  let edges = edges + 1
end
if time[length(time)-1] < 299.7u
  delete all
  stop when v(tick) < 0.3
  resume
end
delete all

* the supply is at 90 % at 9 us; the first intervals still carry the reference settling
let half = 0.5 * v(vdd)[length(v(vdd)) - 1]
meas tran tick1 when v(tick)=$&half rise=1 td=9u
meas tran tick2 when v(tick)=$&half rise=2 td=9u
meas tran tick4 when v(tick)=$&half rise=4 td=9u
meas tran width trig v(tick) val=$&half rise=2 td=9u targ v(tick) val=$&half fall=2 td=9u
meas tran supply_avg avg i(vdd) from=$&tick2 to=$&tick4

let first_tick_us = (tick1 - 9u) * 1e6
let interval_us = (tick4 - tick2) / 2 * 1e6
let current_na = -supply_avg * 1e9
let tick_width_ns = width * 1e9
print first_tick_us interval_us current_na tick_width_ns
rusage all
.endc
.end
