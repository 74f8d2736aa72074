cuatick model loop delay: the phase block drives the switches of the timing core through both swaps
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_resistor.spice
.include ../spice/cuatick_phase.spice
.include ../spice/cuatick_timing.spice

* the bench sets the two decision times and COMP's edge from the comparator run
.param vdd=1.2 t_fall=15u t_rise=30u edge=20n
.csparam stop={t_rise + 3u}
vdd vdd 0 {vdd}

* controls through 1 kOhm with 5 ns edges
ven en 0 {vdd}
vtest test_source 0 0
rtest test_source test 1k
vpht pht_source 0 {vdd}
rpht pht_source pht 1k

xbias vdd 0 en pbias pcas pbiasc cuatick_bias
xresistor rt 0 cuatick_resistor
xtiming vdd 0 en pbias pcas pbiasc rt s1 s2 s3 s4 s5 s6 comp v1 v2 cuatick_timing
xphase vdd 0 en test comp_in pht s1 s2 s3 s4 s5 s6 trip clk cuatick_phase
cclk clk 0 20f

* floorplan wire loads, as in cuatick_core
cw_rt rt 0 40f
cw_comp comp 0 5f
cw_comp_in comp_in 0 5f
cw_pbias pbias 0 30f
cw_pcas pcas 0 30f
cw_pbiasc pbiasc 0 30f
cw_s1 s1 0 10f
cw_s2 s2 0 10f
cw_s3 s3 0 10f
cw_s4 s4 0 10f
cw_s5 s5 0 10f
cw_s6 s6 0 10f

* The loop is opened at COMP: the core's comparator drives a copy of the phase block's input
* stage, and the phase block takes a COMP edge of the comparator's own rise time through 1 kOhm.
* The bench places those edges where the core's own COMP crossed VDD/2 in a first run.
xload_n load comp 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load comp vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vcomp comp_source 0 pwl(0 {vdd} {t_fall - edge/2} {vdd} {t_fall + edge/2} 0 {t_rise - edge/2} 0 {t_rise + edge/2} {vdd})
rcomp comp_source comp_in 1k

* phase 1 at the start, with C2 empty, so V2 ramps from 0 as after a discharge
.ic v(v2)=0
.nodeset v(pbias)={vdd-0.55} v(pbiasc)={vdd-0.40} v(xbias.nbias)=0.22

* The operating point leaves the one-shot latch at mid-rail, even with a node set, and it then
* fires TRIP at the first swap and holds C1 discharged for 1 us. EN low resets it in the timer,
* so it is started reset here.
.ic v(xphase.q)=0 v(xphase.qb)={vdd}

.control
set num_threads=1
save v(vdd) v(comp_in) v(comp) v(v1) v(v2) v(s3) v(s4) v(rt)
tran 5n $&stop 0 20n
let half = v(vdd)[0] / 2

* phase 0 starts when COMP falls, phase 1 when it rises
meas tran comp_fall when v(comp_in)=$&half fall=1
meas tran gate_a when v(s3)=$&half fall=1
meas tran comp_rise when v(comp_in)=$&half rise=1
meas tran gate_b when v(s4)=$&half fall=1
meas tran core_fall when v(comp)=$&half fall=1
meas tran core_rise when v(comp)=$&half rise=1 from=$&comp_fall
let sample_a = comp_fall + 2u
let sample_b = comp_rise + 2u
meas tran v1_sample find v(v1) at=$&sample_a
meas tran v2_sample find v(v2) at=$&sample_b
meas tran rt_a find v(rt) at=$&sample_a
meas tran rt_b find v(rt) at=$&sample_b
print sample_a sample_b
.endc

.end
