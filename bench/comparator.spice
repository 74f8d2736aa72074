cuatick comparator delay on the real ramp
.include ../spice/cuatick_comparator.spice

vdd vdd 0 {vdd}
vdut vdd vdd_dut 0

* en is high for the dc trip search and rises early in the transient
ven en_drive 0 dc {vdd} pwl(0 0 100n 0 105n {vdd})
ren en_drive en 1k

* stand-in for cuatick_bias: one diode-connected bias unit fed by 50 nA
* Replace these two lines with the bias block once it exists.
ibias pbias 0 50n
xbias pbias pbias vdd vdd sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* ramp network as in the timer, two 50 nA sources, one R, two C
i1 vdd v1 50n
i2 vdd v2 50n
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
* Phase A ramps v1 from 1 us while v2 holds I*R. At 22 us the roles swap,
* break before make, and v2 ramps from 22.04 us while v1 holds.
vg1 g1_drive 0 dc {vdd} pwl(0 {vdd} 22u {vdd} 22.005u 0)
vg2 g2_drive 0 dc 0 pwl(0 0 22.02u 0 22.025u {vdd})
vg3 g3_drive 0 dc 0 pwl(0 0 22.02u 0 22.025u {vdd})
vg4 g4_drive 0 dc {vdd} pwl(0 {vdd} 22u {vdd} 22.005u 0)
vg5 g5_drive 0 dc {vdd} pwl(0 {vdd} 1u {vdd} 1.005u 0 22.02u 0 22.025u {vdd})
vg6 g6_drive 0 dc {vdd} pwl(0 {vdd} 22.04u {vdd} 22.045u 0)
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
save v(vdd) v(comp) v(inp) v(v2) v(g5) v(g6) i(vdut)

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
dc vtrip $hi $lo -5u
let dif = v(inp) - v(v2)
meas dc trip_down find dif when v(comp)=$half fall=1
set trip_back = "$&trip_down"

* rising decision in phase A, falling decision in phase B
tran 2n 50u
let d = v(inp) - v(v2) - $trip
meas tran t_start_a when v(g5)=$half fall=1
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
print offset_mv hysteresis_uv delay_rise_ns delay_fall_ns t_ramp_us i_comp_na delay_pct
.endc

.end
