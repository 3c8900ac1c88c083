AGAS bootstrapped switch: track resistance and terminal voltages
.include cells/agas_bootstrap_switch.spice

* supplies
vdd vdd 0 {vdd}
vdrive vdrive 0 {vdd}

* clock through kit inverters, phi_in high (track) while the clock is low; it starts high, in hold
vclk clk 0 pulse({vdd} 0 2.5n 100p 100p 2.4n 5n)
xdrive1 clk 0 0 vdrive vdrive clk_b sky130_fd_sc_hd__inv_1
xdrive2 clk_b 0 0 vdrive vdrive clk_d sky130_fd_sc_hd__inv_2
xdrive3 clk_d 0 0 vdrive vdrive phi_in sky130_fd_sc_hd__inv_4
cphi_wire phi_in 0 10f

* input through 50 ohm: full-scale steps in cycles 2 to 4, then 0.1 to 0.6 V in six levels of three cycles
vsource source 0 pwl(0n 0.1 10.5n 0.1 10.6n 0.6 15.5n 0.6 15.6n 0.1 20.5n 0.1 20.6n 0.6 25.5n 0.6 25.6n 0.1 40.5n 0.1 40.6n 0.2 55.5n 0.2 55.6n 0.3 70.5n 0.3 70.6n 0.4 85.5n 0.4 85.6n 0.5 100.5n 0.5 100.6n 0.6)
rsource source vin 50

* switch and its load, one unit plus samp wiring
xsw vin samp phi_in vdd 0 agas_bootstrap_switch
xunit samp 0 sky130_fd_pr__cap_mim_m3_1 w=15.7 l=15.7
csamp_wire samp 0 30f

* 300 uA drawn from samp inside the track window of the third cycle of each level
isense samp 0 pulse(0 300u 38.2n 100p 100p 1.3n 15n)

.control
set num_threads=1
define larger(a, b) (a + b + abs(a - b)) / 2
save v(vin) v(samp) v(phi_in) v(vdd) i(vdd) v(xsw.boost_bottom) v(xsw.boost_top) v(xsw.delay_a) v(xsw.delay_b) v(xsw.discharge_mid) v(xsw.gate) v(xsw.hold) v(xsw.hold_late) v(xsw.top_gate) v(xsw.top_mid) v(xsw.track_late)
* The 2.5 ns step from 2.3 ns is only the grid that linearize takes below, 0.2 ns before
* each clock edge. The 20 ps limit sets the time step.
tran 2.5n 115n 2.3n 20p

* track resistance, with and without the sense current, at the end of the track window
let drop = v(vin) - v(samp)
let ron = vector(6)
let k = 0
while k < 6
  let cycle = 6 + 3 * k
  let at_reference = 5n * cycle + 4.5n
  let at_sense = at_reference + 5n
  meas tran drop_reference find drop at=$&at_reference
  meas tran drop_sense find drop at=$&at_sense
  let ron[k] = (drop_sense - drop_reference) / 300u
  unlet drop_reference drop_sense
  let k = k + 1
end
let ron_max = vecmax(ron)
let ron_spread = vecmax(ron) - vecmin(ron)
echo "ron_max_ohm = $&ron_max"
echo "ron_spread_ohm = $&ron_spread"

* supply current of the switch
meas tran supply_average avg i(vdd) from=25n to=115n
let supply_current = -supply_average * 1e6
echo "supply_current_ua = $&supply_current"

* Worst terminal voltage of any device over both phases, first at every time point, then
* only 0.2 ns before each clock edge, once the phase has settled. The gap between the two
* is the overshoot on switching edges.
set pass = 0
repeat 2
let worst = 0
* local phases
let worst = larger(worst, vecmax(abs(v(phi_in))))
let worst = larger(worst, vecmax(abs(v(phi_in) - v(xsw.hold))))
let worst = larger(worst, vecmax(abs(v(xsw.hold))))
let worst = larger(worst, vecmax(abs(v(phi_in) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.hold) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.hold) - v(xsw.track_late))))
let worst = larger(worst, vecmax(abs(v(xsw.track_late))))
let worst = larger(worst, vecmax(abs(v(xsw.track_late) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.track_late) - v(xsw.delay_a))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_a))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_a) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_a) - v(xsw.delay_b))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_b))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_b) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.delay_b) - v(xsw.hold_late))))
let worst = larger(worst, vecmax(abs(v(xsw.hold_late))))
let worst = larger(worst, vecmax(abs(v(xsw.hold_late) - v(vdd))))

* main switch, gate to bulk left out
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(samp))))
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(vin))))
let worst = larger(worst, vecmax(abs(v(vin) - v(samp))))

* input side of the boost capacitor
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(xsw.boost_bottom))))
let worst = larger(worst, vecmax(abs(v(vin) - v(xsw.boost_bottom))))

* recharge
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(xsw.boost_top))))
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsw.boost_top))))
let worst = larger(worst, vecmax(abs(v(xsw.hold_late) - v(xsw.boost_bottom))))
let worst = larger(worst, vecmax(abs(v(xsw.boost_bottom))))

* boosted gate in track
let worst = larger(worst, vecmax(abs(v(xsw.top_gate) - v(xsw.boost_top))))
let worst = larger(worst, vecmax(abs(v(xsw.top_gate) - v(xsw.gate))))
let worst = larger(worst, vecmax(abs(v(phi_in) - v(xsw.top_gate))))
let worst = larger(worst, vecmax(abs(v(xsw.top_gate) - v(vdd))))
let worst = larger(worst, vecmax(abs(v(xsw.track_late) - v(xsw.top_mid))))
let worst = larger(worst, vecmax(abs(v(xsw.track_late) - v(xsw.top_gate))))
let worst = larger(worst, vecmax(abs(v(xsw.top_gate) - v(xsw.top_mid))))
let worst = larger(worst, vecmax(abs(v(phi_in) - v(xsw.boost_bottom))))
let worst = larger(worst, vecmax(abs(v(phi_in) - v(xsw.top_mid))))
let worst = larger(worst, vecmax(abs(v(xsw.top_mid) - v(xsw.boost_bottom))))
let worst = larger(worst, vecmax(abs(v(xsw.top_mid) - v(vdd))))

* gate discharge
let worst = larger(worst, vecmax(abs(v(vdd) - v(xsw.discharge_mid))))
let worst = larger(worst, vecmax(abs(v(xsw.gate) - v(xsw.discharge_mid))))
let worst = larger(worst, vecmax(abs(v(xsw.hold) - v(xsw.discharge_mid))))
let worst = larger(worst, vecmax(abs(v(xsw.discharge_mid))))
if $pass = 0
  echo "vterm_max_v = $&worst"
  linearize v(vin) v(samp) v(phi_in) v(vdd) v(xsw.boost_bottom) v(xsw.boost_top) v(xsw.delay_a) v(xsw.delay_b) v(xsw.discharge_mid) v(xsw.gate) v(xsw.hold) v(xsw.hold_late) v(xsw.top_gate) v(xsw.top_mid) v(xsw.track_late)
else
  echo "vterm_phase_max_v = $&worst"
  let excess = worst - vecmax(v(vdd))
  echo "vterm_phase_excess_v = $&excess"
end
set pass = 1
end
.endc
.end
