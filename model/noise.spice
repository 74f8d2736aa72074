cuatick model noise: comparator input, source pair and resistor, each on its own, from .noise
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_resistor.spice
.include ../spice/cuatick_timing.spice

* the bench sets the threshold level, the comparator's trip and the resistor current from its other runs
.param vdd=1.2 hold=0.2 trip=0 current=50n
vdd vdd 0 dc {vdd} ac 0
ven en 0 {vdd}

xbias vdd 0 en pbias pcas pbiasc cuatick_bias
xdut vdd 0 en pbias pcas pbiasc rt_open s1 s2 s3 s4 s5 s6 comp v1 v2 cuatick_timing
cw_pbias pbias 0 30f
cw_pcas pcas 0 30f
cw_pbiasc pbiasc 0 30f
cw_comp comp 0 5f
xload_n load comp 0 0 sg13_lv_nmos w=0.5u l=0.5u as=0.17p ad=0.17p ps=1.68u pd=1.68u
xload_p load comp vdd vdd sg13_lv_pmos w=1u l=0.5u as=0.34p ad=0.34p ps=2.68u pd=2.68u
rt_open rt_open 0 1g noisy=0

* S1 to S4 open, both capacitors discharged
vg1 s1 0 0
vg2 s2 0 0
vg3 s3 0 0
vg4 s4 0 0
vg5 s5 0 {vdd}
vg6 s6 0 {vdd}

* Noiseless resistors of 1 Ohm hold V1 and V2 for the comparator, with V1 0.5 mV short of the
* trip, where the first stage has a gain of about 2.6 and no later stage is on its fold. Opened,
* they leave R-sized loads to ground that turn the sources' current noise into a voltage.
vf1 f1 0 dc {hold + trip - 0.5m} ac 1
vf2 f2 0 dc {hold}
rl1 f1 v1 1 noisy=0
rl2 f2 v2 1 noisy=0
rload1 v1 0 {hold / current} noisy=0
rload2 v2 0 {hold / current} noisy=0

* the resistor alone, fed by a noiseless current
iresistor 0 rt dc {current} ac 1
xresistor rt 0 cuatick_resistor

.nodeset v(pbias)={vdd-0.55} v(pbiasc)={vdd-0.40} v(xbias.nbias)=0.22

.control
set num_threads=1
option sparse
* each noise run makes a plot of spectra and one of totals, noise1 and noise2 first
op
let v_rt = v(rt)
echo "resistor_volts $&v_rt"

* resistor
noise v(rt) iresistor dec 5 10m 10meg
wrdata resistor_noise.txt noise1.onoise_spectrum

* comparator, referred to its input
noise v(xdut.xcomparator_a, xdut.xcomparator_b) vf1 dec 5 10m 10meg
wrdata comparator_noise.txt noise3.inoise_spectrum

* sources into the loads
alter rl1 = 1e15
alter rl2 = 1e15
noise v(v1) vdd dec 5 10m 10meg
wrdata source1_noise.txt noise5.onoise_spectrum
noise v(v2) vdd dec 5 10m 10meg
wrdata source2_noise.txt noise7.onoise_spectrum
noise v(v1, v2) vdd dec 5 10m 10meg
wrdata difference_noise.txt noise9.onoise_spectrum
.endc

.end
