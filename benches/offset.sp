* offset: input offset of one comparator by bisection, and its decision time
Vdd vdda 0 {vdd}

* inputs, thresholds at zero differential
* Vstepp and Vstepn set the input of every strobe but the one under test.
Vinp inp_dc 0 0.6
Vinn inn_dc 0 0.6
Vstepp inp_src inp_dc pwl(0 0 1 0)
Vstepn inn_src inn_dc pwl(0 0 1 0)
Rinp inp_src inp 100
Rinn inn_src inn 100
Vrefp refp_src 0 0.6
Vrefn refn_src 0 0.6
Rrefp refp_src refp 10
Rrefn refn_src refn 10

* strobe
Vstrobe strobe_src 0 pulse(0 {vdd} 1n 200p 200p 5n 10n)
Rstrobe strobe_src strobe 50

Xdut inp inn refp refn strobe q qb vdda 0 comparator

* gating logic on each output
XCq q 0 cap_cmim w=2.5u l=2.5u
XCqb qb 0 cap_cmim w=2.5u l=2.5u

.control
save v(q) v(qb) v(strobe) v(vdda)

* bisection over +-51.2 mV to 0.1 mV, once after each prior decision
* The first strobe sees 120 mV of either sign, the second the trial input.
foreach prior -60m 60m
  let first = $prior
  let second = -$prior
  alter vstepp pwl = [ 0 $&first 8n $&first 8.2n 0 ]
  alter vstepn pwl = [ 0 $&second 8n $&second 8.2n 0 ]
  set low = -51.2e-3
  set high = 51.2e-3
  let step = 0
  while step < 10
    let middle = ($low + $high)/2
    let plus = 0.6 + middle/2
    let minus = 0.6 - middle/2
    alter vinp dc = $&plus
    alter vinn dc = $&minus
    tran 20p 15n
    let last = length(v(q)) - 1
    let decision = v(q)[last] - v(qb)[last]
    let middle = ($low + $high)/2
    if decision > 0
      set high = "$&middle"
    else
      set low = "$&middle"
    end
    destroy all
    let step = step + 1
  end
  let trip = ($low + $high)/2
  set trip_$prior = "$&trip"
end
let offset = 1e3*($trip_-60m + $trip_60m)/2
let magnitude = abs(offset)
let hysteresis = 1e3*($trip_-60m - $trip_60m)
echo "offset_mv = $&offset"
echo "abs_offset_mv = $&magnitude"
echo "hysteresis_mv = $&hysteresis"

* decision time for 5 mV beyond the offset, either sign
* The strobe at 11 ns sets Q low, so Q rises at 21 ns and QB at 31 ns.
let plus = 0.6 + offset*0.5e-3
let minus = 0.6 - offset*0.5e-3
alter vinp dc = $&plus
alter vinn dc = $&minus
alter vstepp pwl = [ 0 0 8n 0 8.2n -2.5m 18n -2.5m 18.2n 2.5m 28n 2.5m 28.2n -2.5m ]
alter vstepn pwl = [ 0 0 8n 0 8.2n 2.5m 18n 2.5m 18.2n -2.5m 28n -2.5m 28.2n 2.5m ]
tran 5p 36n
let half = v(vdda)[0]/2
meas tran decision_q trig v(strobe) val=$&half rise=3 targ v(q) val=$&half rise=1 td=20n
meas tran decision_qb trig v(strobe) val=$&half rise=4 targ v(qb) val=$&half rise=1 td=30n
let decision_ns = 1e9*decision_q
if decision_qb > decision_q
  let decision_ns = 1e9*decision_qb
end
echo "decision_ns = $&decision_ns"
.endc
.end
