cuatick start-up, period 4 against period 12 after enable
.include ../spice/cuatick_core.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* the timer sits off with its supply up, then EN rises
ven en_source 0 pwl(0 0 20u 0 20.005u {vdd})
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vpht pht_source 0 0
rpht pht_source pht 1k

xcore vdd 0 en test pht clk trip cuatick_core
cclk clk 0 20f

* the drain current of source 1's mirror device, read inside the core so that no probe loads PBIAS
.save v(clk) v(vdd) @n.xcore.xtiming.xsources.xm1.nsg13_lv_pmos[ids]

.control
tran 20n 560u 0 100n
let half = v(vdd)[0] / 2

* a cycle is phase 0 then phase 1, so it ends on a falling CLK edge
meas tran fall3 when v(clk)=$&half fall=3
meas tran fall4 when v(clk)=$&half fall=4
meas tran fall11 when v(clk)=$&half fall=11
meas tran fall12 when v(clk)=$&half fall=12
let period4_us = (fall4 - fall3) * 1e6
let period12_us = (fall12 - fall11) * 1e6
let cycle4_error_pct = 100 * abs(period4_us - period12_us) / period12_us

* source current over cycle 4 against cycle 12, whole cycles so the swap kicks average out
let source_current = @n.xcore.xtiming.xsources.xm1.nsg13_lv_pmos[ids]
meas tran i4 avg source_current from=$&fall3 to=$&fall4
meas tran i12 avg source_current from=$&fall11 to=$&fall12
let i4_na = i4 * 1e9
let i12_na = i12 * 1e9
if i12 lt 1n
  echo "startup: no source current"
  quit 1
end
let i4_error_pct = 100 * abs(i4 - i12) / i12

echo "period4_us = $&period4_us"
echo "period12_us = $&period12_us"
echo "cycle4_error_pct = $&cycle4_error_pct"
echo "i4_na = $&i4_na"
echo "i12_na = $&i12_na"
echo "i4_error_pct = $&i4_error_pct"
.endc

.end
