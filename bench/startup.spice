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

.save v(clk)
.tran 20n 560u 0 100n

* a cycle is phase 0 then phase 1, so it ends on a falling CLK edge
.meas tran fall3 when v(clk)={vdd/2} fall=3
.meas tran fall4 when v(clk)={vdd/2} fall=4
.meas tran fall11 when v(clk)={vdd/2} fall=11
.meas tran fall12 when v(clk)={vdd/2} fall=12
.meas tran period4_us param='(fall4-fall3)*1e6'
.meas tran period12_us param='(fall12-fall11)*1e6'
.meas tran cycle4_error_pct param='100*abs(period4_us-period12_us)/period12_us'

.end
