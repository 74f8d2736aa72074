cuatick average power with the test logic in reset
.include ../spice/cuatick_core.spice
.include ../build/logic/cuatick_test_gates.spice

.param vdd=1.2
vdd vdd 0 {vdd}
vdd_logic vdd_logic 0 {vdd}

* normal mode, so the logic is held in reset and TCLK stays low
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vtclk tclk_source 0 0
rtclk tclk_source tclk 1k

xcore vdd 0 en test pht clk trip cuatick_core
xlogic vdd_logic 0 tclk en test trip pht_logic sdo sync cuatick_test_gates
xphtbuffer pht pht_logic vdd_logic 0 sg13g2_buf_1
cclk clk 0 20f
csdo sdo 0 20f
csync sync 0 20f

.save v(clk) v(vdd) i(vdd) i(vdd_logic)

* whole periods 3 and 4, after the bias has settled
* a .meas line takes no measure name in from= or to= (numparam stops on it), so these run in .control.
* the kit cells make each time point slow, so the step may grow to 200 ns between edges.
.control
tran 50n 190u 0 200n
let half = v(vdd)[0] / 2
meas tran rise3 when v(clk)=$&half rise=3
meas tran rise5 when v(clk)=$&half rise=5
meas tran timer_current avg i(vdd) from=rise3 to=rise5
meas tran logic_current avg i(vdd_logic) from=rise3 to=rise5
let timer_nw = -timer_current * v(vdd)[0] * 1e9
let logic_nw = -logic_current * v(vdd)[0] * 1e9
let power_nw = timer_nw + logic_nw
echo "timer_nw = $&timer_nw"
echo "logic_nw = $&logic_nw"
echo "power_nw = $&power_nw"
.endc

.end
