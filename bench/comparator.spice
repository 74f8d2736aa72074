cuatick comparator delay on the real ramp
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_sources.spice
.include ../spice/cuatick_comparator.spice

vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* en is high for the dc trip search and rises early in the transient
ven en_drive 0 dc {vdd} pwl(0 0 100n 0 105n {vdd})
ren en_drive en 1k

* reference and source pair of the timer, which share pbias with the comparator
xbias vdd 0 en pbias pcas cuatick_bias
xsources vdd pbias pcas v1 v2 cuatick_sources
cw_pbias pbias 0 30f

* ramp network as in the timer, one R, two C
xres rt 0 0 rppd w=0.5u l=7.85m
xc1 c1 0 cap_cmim w=50.33u l=50.33u
xc2 c2 0 cap_cmim w=50.33u l=50.33u
xs1 v1 g1 c1 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs2 v2 g2 c2 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs3 v1 g3 rt 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs4 v2 g4 rt 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs5 c1 g5 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xs6 c2 g6 0 0 sg13_lv_nmos w=1u l=0.13u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* switch drives
* Phase A ramps v1 from 60 us, once the bias has settled, while v2 holds I*R.
* At 82.5 us the roles swap, break before make, and v2 ramps from 82.54 us while v1 holds.
vg1 g1_drive 0 dc {vdd} pwl(0 {vdd} 82.5u {vdd} 82.505u 0)
vg2 g2_drive 0 dc 0 pwl(0 0 82.52u 0 82.525u {vdd})
vg3 g3_drive 0 dc 0 pwl(0 0 82.52u 0 82.525u {vdd})
vg4 g4_drive 0 dc {vdd} pwl(0 {vdd} 82.5u {vdd} 82.505u 0)
vg5 g5_drive 0 dc {vdd} pwl(0 {vdd} 60u {vdd} 60.005u 0 82.52u 0 82.525u {vdd})
vg6 g6_drive 0 dc {vdd} pwl(0 {vdd} 82.54u {vdd} 82.545u 0)
rg1 g1_drive g1 1k
rg2 g2_drive g2 1k
rg3 g3_drive g3 1k
rg4 g4_drive g4 1k
rg5 g5_drive g5 1k
rg6 g6_drive g6 1k

* dc trip search source, zero in the transient
vtrip inp v1 0

xdut vdd_dut 0 en pbias inp v2 comp cuatick_comparator

* phase block input and wire
xload_n load comp 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load comp vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
cwire comp 0 5f

.control
set num_threads=1
save v(vdd) v(comp) v(inp) v(v2) v(g1) v(g5) v(g6) v(pbias) i(vdut)

* With the real bias loop, Newton stalls at the trip point and a failed point falls back to source
* stepping or a transient op, which can lose the bias operating state. A 1 TOhm shunt on every node
* (0.2 pA on the ramp) and a higher iteration limit let every point converge directly.
option rshunt=1e12 itl2=5000

op
let half_value = v(vdd) / 2
set half = "$&half_value"

* dc trip, coarse then fine, swept both ways
dc vtrip 0 0.4 1m
meas dc v_coarse find v(inp) when v(comp)=$half rise=1
let lo = v_coarse - 3m
let hi = v_coarse + 3m
set lo = "$&lo"
set hi = "$&hi"
dc vtrip $lo $hi 5u
let dif = v(inp) - v(v2)
meas dc trip_up find dif when v(comp)=$half rise=1
set trip = "$&trip_up"
let held = vecmax(v(v2)) - vecmin(v(v2))
set held_up = "$&held"
dc vtrip $hi $lo -5u
let dif = v(inp) - v(v2)
meas dc trip_down find dif when v(comp)=$half fall=1
set trip_back = "$&trip_down"
let held = vecmax(v(v2)) - vecmin(v(v2))

* a sweep point that lost the bias state moves the held threshold, and the run fails
if held > 1m or $held_up > 1m
  echo "comparator: a dc sweep point lost the bias operating point"
  quit 1
end

* rising decision in phase A, falling decision in phase B
tran 2n 106u
let d = v(inp) - v(v2) - $trip
meas tran t_start_a when v(g5)=$half fall=1
meas tran t_swap when v(g1)=$half fall=1
meas tran t_start_b when v(g6)=$half fall=1
let from_a = t_start_a + 1u
let from_b = t_start_b + 1u
meas tran t_in_a when d=0 rise=1 from=$&from_a
meas tran t_out_a when v(comp)=$half rise=1 from=$&from_a
meas tran t_in_b when d=0 fall=1 from=$&from_b
meas tran t_out_b when v(comp)=$half fall=1 from=$&from_b

* supply current over one half period around each decision
let t_ramp = t_in_a - t_start_a
let a0 = t_in_a - t_ramp / 2
let a1 = t_in_a + t_ramp / 2
let b0 = t_in_b - t_ramp / 2
let b1 = t_in_b + t_ramp / 2
meas tran i_a avg i(vdut) from=$&a0 to=$&a1
meas tran i_b avg i(vdut) from=$&b0 to=$&b1

* pbias excursion over 3 us after each decision and after the swap
* Each reference is taken 0.5 us before the event, ahead of any move of the comparator's inner nodes.
let ka0 = t_in_a - 0.5u
let ka1 = t_in_a + 3u
let ks0 = t_swap - 0.5u
let ks1 = t_swap + 3u
let kb0 = t_in_b - 0.5u
let kb1 = t_in_b + 3u
meas tran pb_ref_a find v(pbias) at=$&ka0
meas tran pb_max_a max v(pbias) from=$&ka0 to=$&ka1
meas tran pb_min_a min v(pbias) from=$&ka0 to=$&ka1
meas tran pb_ref_s find v(pbias) at=$&ks0
meas tran pb_max_s max v(pbias) from=$&ks0 to=$&ks1
meas tran pb_min_s min v(pbias) from=$&ks0 to=$&ks1
meas tran pb_ref_b find v(pbias) at=$&kb0
meas tran pb_max_b max v(pbias) from=$&kb0 to=$&kb1
meas tran pb_min_b min v(pbias) from=$&kb0 to=$&kb1

let offset_mv = $trip * 1e3
let hysteresis_uv = ($trip_back - $trip) * 1e6
let delay_rise_ns = (t_out_a - t_in_a) * 1e9
let delay_fall_ns = (t_out_b - t_in_b) * 1e9
let t_ramp_us = t_ramp * 1e6
let worst_ns = delay_rise_ns
if delay_fall_ns > delay_rise_ns
  let worst_ns = delay_fall_ns
end
let delay_pct = 100 * worst_ns / (t_ramp_us * 1e3)
let i_comp_na = (i_a + i_b) / 2 * 1e9
let kicks = vector(6)
let kicks[0] = pb_max_a - pb_ref_a
let kicks[1] = pb_ref_a - pb_min_a
let kicks[2] = pb_max_s - pb_ref_s
let kicks[3] = pb_ref_s - pb_min_s
let kicks[4] = pb_max_b - pb_ref_b
let kicks[5] = pb_ref_b - pb_min_b
let pbias_kick_mv = vecmax(kicks) * 1e3
print offset_mv hysteresis_uv delay_rise_ns delay_fall_ns t_ramp_us i_comp_na delay_pct pbias_kick_mv
.endc

.end
