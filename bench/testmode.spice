cuatick test-mode counts against the half periods of normal mode
.include ../spice/cuatick_core.spice

.param vdd=1.2
vdd vdd 0 {vdd}

* the logic runs in Icarus, compiled by make logic
* Icarus cannot step back in time. Its outputs take 50 ns, more than any time step
* here (TCLK edges every 30.5 ns), so ngspice never has to cut a step back behind them.
.model test_logic d_cosim simulation="ivlng" delay=50n sim_args=["$ROOT/build/logic/cuatick_test.vvp"]
* one threshold, because a bridge between two levels hands an X to the synchroniser
.model to_digital adc_bridge in_low={0.5*vdd} in_high={0.5*vdd}
.model to_analog dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd}
.model tester_clock d_osc cntl_array=[-1 1] freq_array=[16.384meg 16.384meg] duty_cycle=0.5 init_phase=0

* normal mode from enable, then test mode on the same devices
ven en_source 0 pwl(0 0 2u 0 2.005u {vdd})
vtest test_source 0 pwl(0 0 320u 0 320.005u {vdd})
ren en_source en 1k
rtest test_source test 1k

aclock 0 tclk tester_clock
ainputs [en test trip] [en_digital test_digital trip_digital] to_digital
alogic [tclk en_digital test_digital trip_digital] [pht_digital sdo_digital sync_digital] test_logic
aphtout [pht_digital] [pht_logic] to_analog
xphtbuffer pht pht_logic vdd 0 sg13g2_buf_1

xcore vdd 0 en test pht clk trip cuatick_core
cclk clk 0 20f

.control
save v(vdd) v(clk)
tran 20n 1180u 0 40n
let threshold = v(vdd)[0] / 2

* normal-mode half periods, periods 3 to 6, all before TEST rises
meas tran rise3 when v(clk)=$&threshold rise=3
meas tran rise4 when v(clk)=$&threshold rise=4
meas tran rise5 when v(clk)=$&threshold rise=5
meas tran rise6 when v(clk)=$&threshold rise=6
meas tran rise7 when v(clk)=$&threshold rise=7
meas tran fall3 when v(clk)=$&threshold fall=3
meas tran fall4 when v(clk)=$&threshold fall=4
meas tran fall5 when v(clk)=$&threshold fall=5
meas tran fall6 when v(clk)=$&threshold fall=6
if rise7 gt 320u
  echo "normal mode ran fewer than 7 periods before TEST rose"
  quit 1
end
let t1 = (fall3 + fall4 + fall5 + fall6 - rise3 - rise4 - rise5 - rise6) / 4
let t0 = (rise7 - rise3) / 4 - t1
let t0_us = t0 * 1e6
let t1_us = t1 * 1e6
echo "t0_us = $&t0_us"
echo "t1_us = $&t1_us"

* SDO and SYNC stay digital. Bridged to analog, their edges made ngspice step
* back in time behind Icarus, so the frame is written out and decoded by the post script.
eprint sync_digital sdo_digital > testmode_events.txt
.endc

.end
