cuatick average power of the timer
.include ../spice/cuatick_core.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* normal mode, with PHT held low as the logic in reset holds it
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vpht pht_source 0 0
rpht pht_source pht 1k

xcore vdd 0 en test pht clk trip cuatick_core
cclk clk 0 20f

.save v(clk) v(vdd) i(vdd)

* whole periods 3 and 4, after the bias has settled
* a .meas line takes no measure name in from= or to= (numparam stops on it), so these run in .control.
.control
tran 50n 180u 0 200n
let half = v(vdd)[0] / 2
meas tran rise3 when v(clk)=$&half rise=3
meas tran rise5 when v(clk)=$&half rise=5
meas tran timer_current avg i(vdd) from=rise3 to=rise5
let timer_nw = -timer_current * v(vdd)[0] * 1e9
echo "timer_nw = $&timer_nw"
.endc

.end
