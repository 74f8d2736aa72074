cuatick test logic leakage in reset
.include ../build/flow/cuatick_test_routed.spice

.param vdd=1.2
vdd_logic vdd_logic 0 {vdd}

* normal mode inputs: EN high, TEST, TCLK and TRIP low, so reset stays asserted
ven en_source 0 pwl(0 0 0.5u 0 0.505u {vdd})
ren en_source en 1k
vtest test_source 0 0
rtest test_source test 1k
vtclk tclk_source 0 0
rtclk tclk_source tclk 1k
vtrip trip_source 0 0
rtrip trip_source trip 1k

xlogic vdd_logic 0 tclk en test trip pht_logic sdo sync cuatick_test_routed
xphtbuffer pht pht_logic vdd_logic 0 sg13g2_buf_1
* phase block gates and wire on PHT, pins on SDO and SYNC
cpht pht 0 10f
csdo sdo 0 20f
csync sync 0 20f

.save v(vdd_logic) i(vdd_logic)

.control
tran 10n 4u
meas tran logic_current avg i(vdd_logic) from=2u to=4u
let logic_nw = -logic_current * v(vdd_logic)[0] * 1e9
echo "logic_nw = $&logic_nw"
.endc

.end
