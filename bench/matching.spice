cuatick source pair and capacitor array matching inside the timing core
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_resistor.spice
.include ../spice/cuatick_timing.spice

.param vdd=1.2
vdd vdd 0 {vdd}
ven en 0 {vdd}

xbias vdd 0 en pbias pcas pbiasc cuatick_bias
xresistor rt 0 cuatick_resistor
xdut vdd 0 en pbias pcas pbiasc rt s1 s2 s3 s4 s5 s6 comp v1 v2 cuatick_timing

* floorplan wire loads of the nets that leave the core
cw_rt rt 0 40f
cw_pbias pbias 0 30f
cw_pcas pcas 0 30f
cw_pbiasc pbiasc 0 30f
cw_comp comp 0 5f

* both ramp nodes held at 0.1 V, the middle of the ramp
vf1 v1 0 dc 0.1 ac 1
vf2 v2 0 dc 0.1 ac 1

* S1 and S2 closed for the capacitors, the resistor and the discharge switches open
vg1 g1 0 {vdd}
vg2 g2 0 {vdd}
vg3 g3 0 0
vg4 g4 0 0
vg5 g5 0 0
vg6 g6 0 0
rg1 g1 s1 1k
rg2 g2 s2 1k
rg3 g3 s3 1k
rg4 g4 s4 1k
rg5 g5 s5 1k
rg6 g6 s6 1k

.nodeset v(pbias)={vdd-0.55} v(pbiasc)={vdd-0.40} v(xbias.nbias)=0.22

.control
set num_threads=1
option itl1=500 itl2=5000 rshunt=1e12

* alpha from the capacitance at 1 kHz, beta from the source currents
ac lin 1 1k 1k
let c1 = abs(imag(i(vf1))) / (2 * pi * 1e3)
let c2 = abs(imag(i(vf2))) / (2 * pi * 1e3)
let alpha_pct = 100 * (c1 - c2) / (c1 + c2)
let c1_pf = c1 * 1e12
let c2_pf = c2 * 1e12
print c1_pf c2_pf alpha_pct
op
let i1 = abs(i(vf1))
let i2 = abs(i(vf2))
let beta_pct = 100 * (i2 - i1) / (i1 + i2)
let i1_na = i1 * 1e9
let i2_na = i2 * 1e9
print i1_na i2_na beta_pct
.endc

.end
