cuatick bias reference start-up from enable
.include ../spice/cuatick_bias.spice
.include ../spice/cuatick_sources.spice

* supplies ramp from 0 v with en low, en rises at 5 us
vdd vdd 0 pwl(0 0 1u {vdd})
vload vload 0 pwl(0 0 1u {vdd})
ven endrive 0 pwl(0 0 5u 0 5.005u {vdd})
ren endrive en 1k

xbias vdd 0 en pbias pcas pbiasc cuatick_bias
xsources vload pbias pcas out1 out2 cuatick_sources

* resistor nodes, 3.99 MOhm of rppd each
vsense out1 rnode1 0
xload1 rnode1 0 0 rppd w=0.5u l=7858u
xload2 out2 0 0 rppd w=0.5u l=7858u

* comparator tail on pbiasc, held where the input pair puts it
xtail1 tail pbiasc vload vload sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
xtail2 tail pbiasc vload vload sg13_lv_pmos w=1u l=32u as=0.34p ad=0.34p ps=2.68u pd=2.68u
vtail tail 0 0.6

* floorplan wire loads, as in cuatick_core
cw_pbias pbias 0 30f
cw_pcas pcas 0 30f
cw_pbiasc pbiasc 0 30f

.control
set num_threads=1
save i(vsense) i(vdd) v(en)
tran 20n 200u

let current = i(vsense)
let supply = -i(vdd)
meas tran i_end avg current from=180u to=200u
meas tran i_end_min min current from=180u to=200u
meas tran i_end_max max current from=180u to=200u
meas tran ivdd_end avg supply from=180u to=200u
meas tran en_high max v(en)
let en_half = en_high/2
meas tran t_enable when v(en)=en_half rise=1

* a current that never starts, or still moves at the end, has not settled within the run,
* so the run's own length after enable is printed as a lower bound and fails the row
let band = 0.01*i_end
let settled = 1
if i_end lt 10n
  echo "bias: no reference current"
  let settled = 0
end
if i_end_max - i_end_min gt band
  echo "bias: current still moving at the end"
  let settled = 0
end

if settled > 0.5
  let deviation = abs(current - i_end)
  meas tran t_settled when deviation=band cross=last
  let settle_us = (t_settled - t_enable)*1e6
else
  let settle_us = (time[length(time) - 1] - t_enable)*1e6
end
let i_final_na = i_end*1e9
let ivdd_na = ivdd_end*1e9
print settle_us
print i_final_na
print ivdd_na
.endc
.end
