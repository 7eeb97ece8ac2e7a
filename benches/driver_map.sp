Driver sides: de-emphasis over the whole tap map
.include $ROOT/benches/common/edges.spice
.include $ROOT/benches/driver_map_sweep.spice
.include $ROOT/benches/driver_codes.spice
.include $ROOT/benches/driver_bench.spice

.control
set num_threads=1

* The driver bench reads its de-emphasis rows at three states a leg count
* (d = 0 and the two largest d). This run reads every (N, d) of the map, in a
* snake that moves one leg a step, each state held 700 ps from 1 ns as the
* sweep sources say, so that scripts/deemphasis_map.py can show which states
* bind: the largest step and the largest de-emphasis at the largest d.
let first = 1e-9
let hold = 700e-12
let grid = 50e-12
let count = 0
let legs = 40
while legs <= 60
  let count = count + floor((legs - 18)/2) + 1
  let legs = legs + 1
end
let finish = first + (count - 1)*hold
set finish = "$&finish"
alter vsweep dc=1
save v(pad_p) v(pad_n) v(code_up) v(code_d)
tran 50p $finish 0 50p
linearize v(pad_p) v(pad_n) v(code_up) v(code_d)
let level = v(pad_p) - v(pad_n)

* Each state is read 650 ps into its slot, as in the driver bench, and printed
* with the codes found there, which the script checks against the map.
let state = 0
while state < count
  let sample = floor((first + state*hold)/grid + 0.5) - 1
  let legs = v(code_up)[sample]
  let post = v(code_d)[sample]
  let volts = level[sample]
  echo map_state $&legs $&post $&volts
  let state = state + 1
end
.endc
.end
