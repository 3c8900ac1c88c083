AGAS output followers: DC transfer of the pair over 1 Vpp differential

* supplies
vdd vdd 0 {vdd}
vbench vbench 0 {vdd}

* bias: 10 uA into ibias from a kit PMOS mirror on the bench supply, pd and clk held low
iref reference 0 10u
xmref reference reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
xmout ibias reference vbench vbench sky130_fd_pr__pfet_01v8 w=4 l=2 ad=1.16 as=1.16 pd=8.58 ps=8.58
rpd pd 0 50
rclk clk 0 50
xbias ibias pd clk vdd vdd_sw pbias clk_g rst_n 0 agas_bias

* gates through 1 kohm, set by the control section
vgp level_p 0 0.35 ac 1
vgn level_n 0 0.35
rgp level_p gp 1k
rgn level_n gn 1k

* followers
xfollower_p gp outp pbias vdd 0 agas_source_follower
xfollower_n gn outn pbias vdd 0 agas_source_follower

.control
set num_threads=1
save v(gp) v(gn) v(outp) v(outn) i(vdd) i(vgp)

* Static harmonic distortion: 32 operating points around one period of a 1 Vpp differential
* sine, then a 32-point DFT of the differential output
let points = 32
let output = vector(32)
let failed = 0
let k = 0
while k < points
  let swing = 0.25 * sin(2 * pi * (k + 0.5) / points)
  let high = 0.35 + swing
  let low = 0.35 - swing
  alter vgp dc = $&high
  alter vgn dc = $&low
  op
  if length(v(outp)) <> 1
    let failed = failed + 1
  end
  let output[k] = v(outp) - v(outn)
  destroy
  let k = k + 1
end
let index = vector(32) + 0.5
let angle = 2 * pi * index / points
let first = sqrt(mean(output * sin(angle))^2 + mean(output * cos(angle))^2)
let second = sqrt(mean(output * sin(2 * angle))^2 + mean(output * cos(2 * angle))^2)
let third = sqrt(mean(output * sin(3 * angle))^2 + mean(output * cos(3 * angle))^2)
let hd3 = 20 * log10(third / first)
let hd2 = 20 * log10((second + 1e-12) / first)
let differential_gain = 2 * first / 0.5

* single-ended gain and output at each end of the gate range
let ends = vector(4)
let gates = vector(4)
let gates[0] = 0.09
let gates[1] = 0.11
let gates[2] = 0.59
let gates[3] = 0.61
let k = 0
while k < 4
  let level = gates[k]
  alter vgp dc = $&level
  alter vgn dc = 0.35
  op
  let ends[k] = v(outp)
  destroy
  let k = k + 1
end
let gain_low = (ends[1] - ends[0]) / 0.02
let gain_high = (ends[3] - ends[2]) / 0.02
let output_low = (ends[0] + ends[1]) / 2
let output_high = (ends[2] + ends[3]) / 2

* supply of the pair and the bias at mid-range
alter vgp dc = 0.35
alter vgn dc = 0.35
op
let pair_current = -i(vdd) * 1e6
set pair_current = "$&pair_current"

* Input capacitance of one follower at each end, from the gate current at 10 MHz. The 1 kohm
* feed is negligible there. Each analysis opens a new plot, so the results are kept as variables.
alter vgp dc = 0.1
ac lin 1 10meg 10meg
let input = imag(-i(vgp)) / (2 * pi * 10e6) * 1e15
set input_low = "$&input"
alter vgp dc = 0.6
ac lin 1 10meg 10meg
let input = imag(-i(vgp)) / (2 * pi * 10e6) * 1e15
set input_high = "$&input"

if failed > 0
  echo "follower_dc.sp: $&failed operating points failed, so no figure is printed"
else
  echo "follower_hd3_dbc = $&hd3"
  let linearity = -hd3
  echo "follower_linearity_db = $&linearity"
  echo "follower_hd2_dbc = $&hd2"
  echo "follower_gain_low = $&gain_low"
  echo "follower_gain_high = $&gain_high"
  echo "follower_differential_gain = $&differential_gain"
  echo "follower_output_low_v = $&output_low"
  echo "follower_output_high_v = $&output_high"
  echo "follower_input_low_ff = $input_low"
  echo "follower_input_high_ff = $input_high"
  echo "follower_pair_current_ua = $pair_current"
end
rusage all
.endc
.end
