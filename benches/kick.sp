AGAS output followers: settling of the SAR kick at DC gate levels
.include benches/sar_load.spice

* supplies, one for each follower pair so that its current can be read
vdd1 vdd1 0 {vdd}
vdd2 vdd2 0 {vdd}
vdd3 vdd3 0 {vdd}
vbench vbench 0 {vdd}
vmid mid 0 {vdd/2}

* bias: 10 uA into each ibias from a kit PMOS mirror on the bench supply, pd and clk held low
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout1 ibias1 reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout2 ibias2 reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout3 ibias3 reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 50
rclk clk 0 50
xbias1 ibias1 pd clk vdd1 vdd_sw1 pbias1 clk_g1 rst_n1 0 agas_bias
xbias2 ibias2 pd clk vdd2 vdd_sw2 pbias2 clk_g2 rst_n2 0 agas_bias
xbias3 ibias3 pd clk vdd3 vdd_sw3 pbias3 clk_g3 rst_n3 0 agas_bias

* Gate levels 0.1 to 0.6 V in steps of 0.1 V, three pairs around 0.35 V. Each gate is held on
* 2 pF, as the shared bank holds it, and fed through 1 Mohm.
vgp1 level_p1 0 0.6
vgn1 level_n1 0 0.1
vgp2 level_p2 0 0.5
vgn2 level_n2 0 0.2
vgp3 level_p3 0 0.4
vgn3 level_n3 0 0.3
rgp1 level_p1 gp1 1meg
rgn1 level_n1 gn1 1meg
rgp2 level_p2 gp2 1meg
rgn2 level_n2 gn2 1meg
rgp3 level_p3 gp3 1meg
rgn3 level_n3 gn3 1meg
xbank_p1 gp1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbank_n1 gn1 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbank_p2 gp2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbank_n2 gn2 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbank_p3 gp3 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5
xbank_n3 gn3 0 sky130_fd_pr__cap_mim_m3_1 w=31.5 l=31.5

* followers, with the output wiring to the macro edge
xfollower_p1 gp1 op1 pbias1 vdd1 0 agas_source_follower
xfollower_n1 gn1 on1 pbias1 vdd1 0 agas_source_follower
xfollower_p2 gp2 op2 pbias2 vdd2 0 agas_source_follower
xfollower_n2 gn2 on2 pbias2 vdd2 0 agas_source_follower
xfollower_p3 gp3 op3 pbias3 vdd3 0 agas_source_follower
xfollower_n3 gn3 on3 pbias3 vdd3 0 agas_source_follower
cop1 op1 0 30f
con1 on1 0 30f
cop2 op2 0 30f
con2 on2 0 30f
cop3 op3 0 30f
con3 on3 0 30f

* sar_sample at 50 MS/s through 50 ohm, 100 ps edges, rising through vdd/2 at 12.5 ns + k * 20 ns
vsample sample_source 0 pulse(0 {vdd} 12.45n 100p 100p 7.4n 20n)
rsample sample_source sar_sample 50

* SAR loads
xsar_p1 op1 cp1 sar_sample mid vbench 0 sar_load
xsar_n1 on1 cn1 sar_sample mid vbench 0 sar_load
xsar_p2 op2 cp2 sar_sample mid vbench 0 sar_load
xsar_n2 on2 cn2 sar_sample mid vbench 0 sar_load
xsar_p3 op3 cp3 sar_sample mid vbench 0 sar_load
xsar_n3 on3 cn3 sar_sample mid vbench 0 sar_load

.control
set num_threads=1
save v(vbench) v(sar_sample) v(op1) v(on1) v(op2) v(on2) v(op3) v(on3) v(cp1) i(vdd1)
tran 100p 101n 0 20p

let half = v(vbench)[0] / 2
let failed = 0

* the fifth SAR window, after four to settle the bias
let rise = -1
let fall = -1
meas tran rise when v(sar_sample)=$&half rise=5
meas tran fall when v(sar_sample)=$&half fall=5
if rise < 0 | fall < rise
  let failed = failed + 1
end
let before = rise - 0.1n

* Error at the SAR instant against the output just before the SAR switch closed, for the six
* levels in order 0.1 to 0.6 V
let held = vector(6)
let error = vector(6)
let side = 0
while side < 6
  if side = 0
    let output = v(on1)
  end
  if side = 1
    let output = v(on2)
  end
  if side = 2
    let output = v(on3)
  end
  if side = 3
    let output = v(op3)
  end
  if side = 4
    let output = v(op2)
  end
  if side = 5
    let output = v(op1)
  end
  let settled = -1
  let sampled = -1
  meas tran settled find output at=$&before
  meas tran sampled find output at=$&fall
  if settled < 0 | sampled < 0
    let failed = failed + 1
  end
  let held[side] = settled
  let error[side] = sampled - settled
  let side = side + 1
end

* part of the error not on a straight line through the six
let slope = mean((held - mean(held)) * (error - mean(error))) / mean((held - mean(held))^2)
let residual = error - mean(error) - slope * (held - mean(held))
let nonlinear = vecmax(abs(residual))

* Time constant of the top level from the tail of its capacitor's approach, 4 mV to 1 mV short.
* At the fast corners the top level lies below vdd/2, so the capacitor falls to it.
let target = held[5]
let tail_start = -1
let tail_end = -1
if target > half
  let at_four = target - 4m
  let at_one = target - 1m
  meas tran tail_start when v(cp1)=$&at_four rise=1 from=$&rise
  meas tran tail_end when v(cp1)=$&at_one rise=1 from=$&rise
else
  let at_four = target + 4m
  let at_one = target + 1m
  meas tran tail_start when v(cp1)=$&at_four fall=1 from=$&rise
  meas tran tail_end when v(cp1)=$&at_one fall=1 from=$&rise
end
if tail_start < rise | tail_end < tail_start | tail_end > fall
  let failed = failed + 1
end
let tau = (tail_end - tail_start) / ln(4)

* supply of one pair and its bias over the last period
let period_start = fall - 20n
meas tran pair_supply avg i(vdd1) from=$&period_start to=$&fall

if failed > 0
  echo "kick.sp: $&failed measures found no event, so no figure is printed"
else
  let error_low_mv = error[0] * 1e3
  let error_high_mv = error[5] * 1e3
  let nonlinear_mv = nonlinear * 1e3
  let tau_ns = tau * 1e9
  let pair_current_ua = -pair_supply * 1e6
  let held_low = held[0]
  let held_high = held[5]
  echo "kick_held_low_v = $&held_low"
  echo "kick_held_high_v = $&held_high"
  echo "kick_error_low_mv = $&error_low_mv"
  echo "kick_error_high_mv = $&error_high_mv"
  echo "kick_nonlinear_mv = $&nonlinear_mv"
  echo "kick_tau_ns = $&tau_ns"
  echo "kick_pair_current_ua = $&pair_current_ua"
end
rusage all
.endc
.end
