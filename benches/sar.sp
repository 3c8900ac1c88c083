AGAS bench SAR model: acquisition resistance, hold window and its own SFDR
.include benches/sar_load.spice

* supplies
vbench vbench 0 {vdd}
vmid mid 0 {vdd/2}

* sar_sample at 50 MS/s through 50 ohm, 100 ps edges, high 7.5 ns, falling through vdd/2 at 20 ns + k * 20 ns
vsample sample_source 0 pulse(0 {vdd} 12.45n 100p 100p 7.4n 20n)
rsample sample_source sar_sample 50

* Acquisition resistance: a staircase from 0.35 to 1.45 V through 10 ohm, each level held for
* three SAR periods. In the third period 300 uA is drawn from the capacitor, in the second none.
vron ron_source 0 pwl(0 0.35 85n 0.35 85.1n 0.45 145n 0.45 145.1n 0.55 205n 0.55 205.1n 0.65 265n
+ 0.65 265.1n 0.75 325n 0.75 325.1n 0.85 385n 0.85 385.1n 0.95 445n 0.95 445.1n 1.05 505n 1.05
+ 505.1n 1.15 565n 1.15 565.1n 1.25 625n 1.25 625.1n 1.35 685n 1.35 685.1n 1.45)
rron ron_source ron_out 10
cron ron_out 0 50f
xron ron_out ron_cap sar_sample mid vbench 0 sar_load
isense ron_cap 0 pulse(0 300u 76.5n 100p 100p 2.8n 60n)

* Each source has 50 fF at its output, like the follower's own node.

* Linearity: 1 Vpp differential at 3.90625 MHz (5 cycles in 64 SAR instants) through 10 ohm a side,
* around 0.6, 0.9 and 1.2 V, which together span 0.35 to 1.45 V
vlowp low_source_p 0 sin(0.6 0.25 3.90625meg 0 0 0)
vlown low_source_n 0 sin(0.6 -0.25 3.90625meg 0 0 0)
rlowp low_source_p low_p 10
rlown low_source_n low_n 10
clowp low_p 0 50f
clown low_n 0 50f
xlowp low_p low_cap_p sar_sample mid vbench 0 sar_load
xlown low_n low_cap_n sar_sample mid vbench 0 sar_load
vmidp mid_source_p 0 sin(0.9 0.25 3.90625meg 0 0 0)
vmidn mid_source_n 0 sin(0.9 -0.25 3.90625meg 0 0 0)
rmidp mid_source_p middle_p 10
rmidn mid_source_n middle_n 10
cmidp middle_p 0 50f
cmidn middle_n 0 50f
xmidp middle_p mid_cap_p sar_sample mid vbench 0 sar_load
xmidn middle_n mid_cap_n sar_sample mid vbench 0 sar_load
vhighp high_source_p 0 sin(1.2 0.25 3.90625meg 0 0 0)
vhighn high_source_n 0 sin(1.2 -0.25 3.90625meg 0 0 0)
rhighp high_source_p high_p 10
rhighn high_source_n high_n 10
chighp high_p 0 50f
chighn high_n 0 50f
xhighp high_p high_cap_p sar_sample mid vbench 0 sar_load
xhighn high_n high_cap_n sar_sample mid vbench 0 sar_load

* the sfdr bench's tolerance, so that the model is judged as the channel reads it
.option reltol=1e-4

.control
set num_threads=1
* Default step, as in the channel benches, so that the held value carries the same integration error.
save v(vbench) v(mid) v(sar_sample) v(ron_out) v(ron_cap) v(xron.reset)
+ v(low_cap_p) v(low_cap_n) v(mid_cap_p) v(mid_cap_n) v(high_cap_p) v(high_cap_n)
tran 100p 1365n

let half = v(vbench)[0] / 2
let failed = 0

* acquisition resistance over the staircase
let drop = v(ron_out) - v(ron_cap)
let ron = vector(12)
let level = 0
while level < 12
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
let low_differential = v(low_cap_p) - v(low_cap_n)
let mid_differential = v(mid_cap_p) - v(mid_cap_n)
let high_differential = v(high_cap_p) - v(high_cap_n)
let reset_left = v(high_cap_p) - v(mid)
let hold_step = 0
let reset_delay = 1
let reset_error = 0
let samples_low = vector(64)
let samples_mid = vector(64)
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
  if reset_rise - fall < reset_delay
    let reset_delay = reset_rise - fall
  end
  let before_rise = fall + 12.3n
  meas tran left find reset_left at=$&before_rise
  if abs(left) > reset_error
    let reset_error = abs(left)
  end
  let early = fall + 0.2n
  let late = fall + 0.6n
  meas tran held_early find high_differential at=$&early
  meas tran held_late find high_differential at=$&late
  if abs(held_late - held_early) > hold_step
    let hold_step = abs(held_late - held_early)
  end
  let at_read = fall + 0.3n
  meas tran held_low find low_differential at=$&at_read
  meas tran held_mid find mid_differential at=$&at_read
  meas tran held_high find high_differential at=$&at_read
  let samples_low[k] = held_low
  let samples_mid[k] = held_mid
  let samples_high[k] = held_high
  let k = k + 1
end

* SFDR of each record by a 64-point DFT, tone in bin 5, DC left out
let index = vector(64)
let sfdr = vector(3)
let record = 0
while record < 3
  if record = 0
    let values = samples_low - mean(samples_low)
  end
  if record = 1
    let values = samples_mid - mean(samples_mid)
  end
  if record = 2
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
  let sfdr[record] = 10 * log10(tone / vecmax(power))
  let record = record + 1
end
let sfdr_low = sfdr[0]
let sfdr_mid = sfdr[1]
let sfdr_high = sfdr[2]
let sfdr_worst = vecmin(sfdr)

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
  echo "sar_sfdr_mid_db = $&sfdr_mid"
  echo "sar_sfdr_high_db = $&sfdr_high"
  echo "sar_sfdr_db = $&sfdr_worst"
end
rusage all
.endc
.end
