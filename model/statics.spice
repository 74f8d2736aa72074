cuatick model parameters in phase 0: R, I1, I2, the switch resistance and leakage, the ramp capacitance
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_resistor.spice
.include ../spice/cuatick_timing.spice

.param vdd=1.2
vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en pbias pcas pbiasc cuatick_bias
vsense rt rt_resistor 0
xresistor rt_resistor 0 cuatick_resistor
xdut vdd 0 en pbias_core pcas pbiasc rt s1 s2 s3 s4 s5 s6 comp v1 v2 cuatick_timing

* moves the sources' gates for their gm/I, which scales a threshold mismatch into beta
vshift pbias pbias_core 0

* floorplan wire loads of the nets that leave the core
cw_rt rt 0 40f
cw_pbias pbias 0 30f
cw_pcas pcas 0 30f
cw_pbiasc pbiasc 0 30f
cw_comp comp 0 5f

* phase block input on COMP
xload_n load comp 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load comp vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u

* static switch gates through 1 kOhm, phase 0 to start with
vg1 g1 0 dc {vdd} pwl(0 {vdd} 20.2u {vdd} 20.205u 0)
vg2 g2 0 0
vg3 g3 0 0
vg4 g4 0 {vdd}
vg5 g5 0 0
vg6 g6 0 {vdd}
rg1 g1 s1 1k
rg2 g2 s2 1k
rg3 g3 s3 1k
rg4 g4 s4 1k
rg5 g5 s5 1k
rg6 g6 s6 1k

* V1 is held by a source while V2 holds its threshold through S4 and the resistor
* The bench mirrors the core's ports (V1 and V2, S1 to S6 in pairs) for phase 1.
* In the transient V1 ramps at 14 mV/us, about the ramp's own rate, with S1 closed and again
* after S1 has opened. A ramp of 0.1 V/us read C1 0.3% low, so some charge follows only slowly.
vf1 v1 0 dc 0 pwl(0 0 1u 0 19u 0.25 19.5u 0.25 20u 0 21u 0 39u 0.25)

.nodeset v(pbias)={vdd-0.55} v(pbiasc)={vdd-0.40} v(xbias.nbias)=0.22

.control
set num_threads=1
* a 1 TOhm shunt on every node (0.2 pA on the ramp) lets the bias converge at slow, where gmin and
* source stepping failed and each operating point fell back to a transient one
option itl1=500 itl2=5000 rshunt=1e12

* threshold node
op
let supply = v(vdd)
set supply = "$&supply"
let v_rt = v(rt)
let v_hold = v(v2)
let i_hold = i(vsense)
echo "threshold $&v_rt $&v_hold $&i_hold"

* gm/I of the source pair about the threshold operating point
set i_hold = "$&i_hold"
alter vshift dc = 1m
op
let i_strong = i(vsense)
set i_strong = "$&i_strong"
alter vshift dc = -1m
op
let source_gain = ($i_strong - i(vsense)) / 2m / $i_hold
echo "source_gain $&source_gain"
alter vshift dc = 0

* ramp current with S1 closed and open
dc vf1 0 0.45 0.01
let ramp_volts = v(v1)
let ramp_closed = i(vf1)
wrdata closed.txt ramp_closed
alter vg1 dc = 0
dc vf1 0 0.45 0.01
let ramp_open = i(vf1)
wrdata open.txt ramp_open

* ramp capacitance from the charging current, the ac operating points failing at slow
* The held node is saved too: the ramp reaches it through the comparator's input pair.
alter vg1 dc = $supply
tran 10n 39u 0 20n
let ramp_volts = v(v1)
let ramp_current = i(vf1)
let held_volts = v(v2)
wrdata ramps.txt ramp_volts ramp_current held_volts
.endc

.end
