Driver sides: de-emphasis and return loss
.include $ROOT/benches/common/edges.spice
.include $ROOT/benches/driver_sweep.spice
.include $ROOT/benches/driver_codes.spice
.include $ROOT/benches/driver_bench.spice

.control
set num_threads=1

* de-emphasis at the states that bind
* The kit's nfet of 0.84 um or wider at 0.15 um has no clean DC solution when
* it is on with no current (the leg's tristate and logic stacks), so ngspice's
* DC Newton cycles at ss and ff and each point of a DC sweep falls back to gmin
* stepping. The levels are therefore read from one transient through settled
* states. At each N from 40 to 60 the states are d = 0 and the two largest d
* (benches/driver_sweep.py says why these bind, and the de-emphasis map run,
* make deemphasis-map, checks it on the whole map at tt), in a snake through
* N, each held 700 ps from 1 ns, as the sweep sources say. The enable reaches
* the pad through the leg's tap or enable gates, which takes up to about 550 ps
* to settle at ss, and the jump between d = 0 and the next-to-largest d moves
* up to 20 legs, so the state after that jump is held for two slots and read
* in the second. The drift figure below prints the largest relative change of
* a level over the last 50 ps of the slot it is read in.
let first = 1e-9
let hold = 700e-12
let grid = 50e-12
let count = 4*21
let state_legs = vector(count)
let state_post = vector(count)
let state = 0
let legs = 40
while legs <= 60
  let last = floor((legs - 18)/2)
  let step = 0
  while step < 4
    if (legs - 40) % 2 = 0
      let post = last - 1
      if step = 0
        let post = 0
      end
      if step = 3
        let post = last
      end
    else
      let post = 0
      if step = 0
        let post = last
      end
      if step = 1
        let post = last - 1
      end
    end
    let state_legs[state] = legs
    let state_post[state] = post
    let state = state + 1
    let step = step + 1
  end
  let legs = legs + 1
end
let finish = first + (count - 1)*hold
set finish = "$&finish"
alter vsweep dc=1
save v(pad_p) v(pad_n) v(supply) v(code_up) v(code_down) v(code_d)
tran 50p $finish 0 50p
linearize v(pad_p) v(pad_n) v(supply) v(code_up) v(code_down) v(code_d)
let level = v(pad_p) - v(pad_n)
let supply_level = v(supply)[0]
set supply_volts = "$&supply_level"

* Each state is read 650 ps into its slot, and again 50 ps earlier for its
* drift. The sample stays one largest time step (50 ps) clear of the next
* ramp, because the sweep sources set no breakpoints and a later sample would
* interpolate across the ramp's start. The 50 ps cap also keeps ngspice's
* Newton short at ff, where a 100 ps cap took about 1.5 times the iterations.
* A code that is not the expected one at its sample stops the bench, since
* the table would be read out of order. Each N keeps its level at d = 0, at
* the next-to-largest d and at the largest d, each from the last slot of its
* state.
let level_full = vector(21)
let level_next = vector(21)
let level_last = vector(21)
let drift = 0
let state = 0
while state < count
  let sample = floor((first + state*hold)/grid + 0.5) - 1
  let legs = state_legs[state]
  let post = state_post[state]
  let miss = abs(v(code_up)[sample] - legs) + abs(v(code_down)[sample] - legs)
  if miss + abs(v(code_d)[sample] - post) > 1e-6
    echo driver bench: sweep code out of step at state $&state
    quit 1
  end
  let read = 1
  if state < count - 1
    if state_legs[state + 1] = legs
      if state_post[state + 1] = post
        let read = 0
      end
    end
  end
  if read = 1
    let index = legs - 40
    let last = floor((legs - 18)/2)
    if post = 0
      let level_full[index] = level[sample]
    end
    if post = last - 1
      let level_next[index] = level[sample]
    end
    if post = last
      let level_last[index] = level[sample]
    end
    let change = abs(level[sample] - level[sample - 1])/level[sample]
    if change > drift
      let drift = change
    end
  end
  let state = state + 1
end
let deemphasis_drift_ppm = drift*1e6

* The range is the smallest over N of the largest de-emphasis, and the step
* the largest over N of the last step, d - 1 to d at the largest d.
let deemphasis_max_db = 1000
let deemphasis_step_db = 0
let index = 0
while index < 21
  let largest = 20*log10(level_full[index]/level_last[index])
  let next = 20*log10(level_full[index]/level_next[index])
  if largest < deemphasis_max_db
    let deemphasis_max_db = largest
  end
  if abs(largest - next) > deemphasis_step_db
    let deemphasis_step_db = abs(largest - next)
  end
  let index = index + 1
end
print deemphasis_max_db deemphasis_step_db deemphasis_drift_ppm

* legs for 50 ohm
* With N legs both ways and no post tap the pads drive the 100 ohm load from
* the supply through both sides in series, so the mean of the pull-up and
* pull-down impedance is 50*(supply - level)/level.
let return_loss_legs = 0
let return_loss_pad_ohm = 0
let error = 1000
let index = 0
while index < 21
  let full = level_full[index]
  let impedance = 50*(supply_level - full)/full
  if abs(impedance - 50) < error
    let error = abs(impedance - 50)
    let return_loss_legs = index + 40
    let return_loss_pad_ohm = impedance
  end
  let index = index + 1
end
print return_loss_legs return_loss_pad_ohm
set return_loss_legs = "$&return_loss_legs"

* return loss at those legs, P high and N low
alter vsweep dc=0
alter vlegs_fixed dc=$return_loss_legs
op
ac dec 20 10meg 1g
let reflection = 2*(v(pad_p) - v(pad_n)) - 1
let return_loss = -db(reflection)
meas ac return_loss_db min return_loss from=10meg to=1g
.endc
.end
