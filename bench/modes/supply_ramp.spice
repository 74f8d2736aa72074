cuatick supply rising with EN already high
.include ../../spice/cuatick_core.spice

.param vdd=1.2

* the supply ramps in 20 us and EN is tied to it, so no EN edge follows the supply
vdd vdd 0 pwl(0 0 20u {vdd})
ren vdd en 1k
vtest test_source 0 0
rtest test_source test 1k
vpht pht_source 0 0
rpht pht_source pht 1k

xcore vdd 0 en test pht clk trip cuatick_core
cclk clk 0 20f

.save v(clk) v(vdd) v(xcore.xbias.start) @n.xcore.xtiming.xsources.xm1.nsg13_lv_pmos[ids]

.control
tran 20n 560u 0 100n
let half = v(vdd)[length(v(vdd)) - 1] / 2

* the start-up pulse must fire although EN never rises on its own
meas tran start_peak max v(xcore.xbias.start) from=0 to=40u

* cycles counted from the start of the ramp, each ending on a falling CLK edge
meas tran fall3 when v(clk)=$&half fall=3
meas tran fall4 when v(clk)=$&half fall=4
meas tran fall11 when v(clk)=$&half fall=11
meas tran fall12 when v(clk)=$&half fall=12
let period4_us = (fall4 - fall3) * 1e6
let period12_us = (fall12 - fall11) * 1e6
let cycle4_error_pct = 100 * abs(period4_us - period12_us) / period12_us

let source_current = @n.xcore.xtiming.xsources.xm1.nsg13_lv_pmos[ids]
meas tran i4 avg source_current from=$&fall3 to=$&fall4
meas tran i12 avg source_current from=$&fall11 to=$&fall12
let i4_error_pct = 100 * abs(i4 - i12) / i12

echo "start_peak_v = $&start_peak"
echo "period4_us = $&period4_us"
echo "period12_us = $&period12_us"
echo "cycle4_error_pct = $&cycle4_error_pct"
echo "i4_error_pct = $&i4_error_pct"
.endc

.end
