AGAS bench SAR model: acquisition resistance, hold window and its own SFDR
.include benches/sar_load.spice

* supplies
vbench vbench 0 {vdd}
vmid mid 0 {vdd/2}

* sar_sample at 50 MS/s through 50 ohm, 100 ps edges, high 7.5 ns, falling through vdd/2 at 20 ns + k * 20 ns
vsample sample_source 0 pulse(0 {vdd} 12.45n 100p 100p 7.4n 20n)
rsample sample_source sar_sample 50

* Acquisition resistance: a staircase from 0.6 to 1.45 V through 10 ohm, each level held for three
* SAR periods. In the third period 300 uA is drawn from the capacitor, in the second none.
vron ron_source 0 pwl(0 0.6 85n 0.6 85.1n 0.7 145n 0.7 145.1n 0.8 205n 0.8 205.1n 0.9 265n 0.9 265.1n 1.0
+ 325n 1.0 325.1n 1.1 385n 1.1 385.1n 1.2 445n 1.2 445.1n 1.3 505n 1.3 505.1n 1.4 565n 1.4 565.1n 1.45)
rron ron_source ron_out 10
cron ron_out 0 50f
xron ron_out ron_cap sar_sample mid vbench 0 sar_load
isense ron_cap 0 pulse(0 300u 76.5n 100p 100p 2.8n 60n)

* Each source has 50 fF at its output, like the follower's own node.

* Linearity: 1 Vpp differential at 3.90625 MHz (5 cycles in 64 SAR instants) through 10 ohm a side,
* around 0.85 V and 1.2 V, which together span 0.6 to 1.45 V
vlowp low_source_p 0 sin(0.85 0.25 3.90625meg 0 0 0)
vlown low_source_n 0 sin(0.85 -0.25 3.90625meg 0 0 0)
rlowp low_source_p low_p 10
rlown low_source_n low_n 10
clowp low_p 0 50f
clown low_n 0 50f
xlowp low_p low_cap_p sar_sample mid vbench 0 sar_load
xlown low_n low_cap_n sar_sample mid vbench 0 sar_load
vhighp high_source_p 0 sin(1.2 0.25 3.90625meg 0 0 0)
vhighn high_source_n 0 sin(1.2 -0.25 3.90625meg 0 0 0)
rhighp high_source_p high_p 10
rhighn high_source_n high_n 10
chighp high_p 0 50f
chighn high_n 0 50f
xhighp high_p high_cap_p sar_sample mid vbench 0 sar_load
xhighn high_n high_cap_n sar_sample mid vbench 0 sar_load

.control
set num_threads=1
save v(vbench) v(mid) v(sar_sample) v(ron_out) v(ron_cap) v(xron.reset) v(low_cap_p) v(low_cap_n) v(high_cap_p) v(high_cap_n)
tran 100p 1365n 0 20p

let half = v(vbench)[0] / 2
let failed = 0

* acquisition resistance over the staircase
let drop = v(ron_out) - v(ron_cap)
let ron = vector(10)
let level = 0
while level < 10
  let at_reference = 59n + 60n * level
  let at_sense = at_reference + 20n
  let drop_reference = -1
  let drop_sense = -1
  meas tran drop_reference find drop at=$&at_reference
  meas tran drop_sense find drop at=$&at_sense
  if drop_sense < 0 | drop_reference < -0.5
    let failed = failed + 1
  end
  let ron[level] = (drop_sense - drop_reference) / 300u
  let level = level + 1
end
let ron_max = vecmax(ron)
let ron_min = vecmin(ron)

* Hold window: the capacitor may not move from 0.2 to 0.6 ns after the fall, the reset may not
* start before 0.6 ns, and it must bring the capacitor to vmid before the next rise. The sine
* moves by up to 12 mV/ns at the switch, so any late opening shows in the step.
let differential = v(high_cap_p) - v(high_cap_n)
let low_differential = v(low_cap_p) - v(low_cap_n)
let hold_step = 0
let reset_delay = 1
let reset_error = 0
let reset_left = v(high_cap_p) - v(mid)
let samples_low = vector(64)
let samples_high = vector(64)
let k = 0
while k < 64
  let edge = k + 4
  let fall = -1
  meas tran fall when v(sar_sample)=$&half fall=$&edge
  if fall < 0
    let failed = failed + 1
  end
  let reset_rise = -1
  meas tran reset_rise when v(xron.reset)=$&half rise=1 from=$&fall
  if reset_rise < fall
    let failed = failed + 1
  end
  let delay = reset_rise - fall
  if delay < reset_delay
    let reset_delay = delay
  end
  let before_rise = fall + 12.3n
  meas tran left find reset_left at=$&before_rise
  if abs(left) > reset_error
    let reset_error = abs(left)
  end
  let early = fall + 0.2n
  let late = fall + 0.6n
  let at_read = fall + 0.3n
  meas tran held_early find differential at=$&early
  meas tran held_late find differential at=$&late
  let step = abs(held_late - held_early)
  if step > hold_step
    let hold_step = step
  end
  meas tran held_high find differential at=$&at_read
  meas tran held_low find low_differential at=$&at_read
  let samples_low[k] = held_low
  let samples_high[k] = held_high
  let k = k + 1
end

* SFDR of each record by a 64-point DFT, tone in bin 5, DC left out
let index = vector(64)
let sfdr_worst = 1000
let record = 0
while record < 2
  if record = 0
    let values = samples_low - mean(samples_low)
  else
    let values = samples_high - mean(samples_high)
  end
  let power = vector(33) * 0
  let bin = 1
  while bin < 33
    let angle = 2 * pi * bin * index / 64
    let power[bin] = mean(values * cos(angle))^2 + mean(values * sin(angle))^2
    let bin = bin + 1
  end
  let tone = power[5]
  let power[5] = 0
  let sfdr = 10 * log10(tone / vecmax(power))
  if record = 0
    let sfdr_low = sfdr
  else
    let sfdr_high = sfdr
  end
  if sfdr < sfdr_worst
    let sfdr_worst = sfdr
  end
  let record = record + 1
end

if failed > 0
  echo "sar.sp: $&failed measures found no event, so no figure is printed"
else
  echo "sar_ron_max_ohm = $&ron_max"
  echo "sar_ron_min_ohm = $&ron_min"
  let hold_step_uv = hold_step * 1e6
  echo "sar_hold_step_uv = $&hold_step_uv"
  let reset_delay_ns = reset_delay * 1e9
  echo "sar_reset_delay_ns = $&reset_delay_ns"
  let reset_error_uv = reset_error * 1e6
  echo "sar_reset_error_uv = $&reset_error_uv"
  echo "sar_sfdr_low_db = $&sfdr_low"
  echo "sar_sfdr_high_db = $&sfdr_high"
  echo "sar_sfdr_db = $&sfdr_worst"
end
rusage all
.endc
.end
