bench = "power"
tolerance = "0.05%"

[[case]]
name = "load"
about = """200 nA, with 300 nA more while CLK is high, so 320 nA over periods 3 and 4,
with heavy currents outside those periods"""
expect = {timer_nw = 384.0}
stimulus = """
vdd vdd 0 {vdd}
ibase vdd 0 200n
istart vdd 0 pwl(0 5u 95u 5u 95.005u 0)
ilate vdd 0 pwl(0 0 165u 0 165.005u 10u)
"""

# two 40 us cycles, then 30 us periods with CLK high for 12 us from 100 us to 160 us, then 50 us cycles
[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [20.0, 20.0]}, 18.0, {repeat = 2, each = [12.0, 18.0]}, {repeat = 2, each = [25.0, 25.0]}]

[[case.wave]]
node = "vdd"
kind = "i"
high = "300n"
delay_us = 2.0
segments_us = [{repeat = 2, each = [20.0, 20.0]}, 18.0, {repeat = 2, each = [12.0, 18.0]}, {repeat = 2, each = [25.0, 25.0]}]

[[case]]
name = "high_supply"
about = "a steady 320 nA at 1.32 V"
expect = {timer_nw = 422.4}
stimulus = """
.param vdd=1.32
vdd vdd 0 {vdd}
iload vdd 0 320n
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 12u 30u)
"""

[[case]]
name = "reverse_current"
about = "320 nA pushed into the supply reads as negative power"
expect = {timer_nw = -384.0}
stimulus = """
vdd vdd 0 {vdd}
iload 0 vdd 320n
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 12u 30u)
"""

[[case]]
name = "four_rises"
about = "CLK stops after its fourth rising edge, so there are no two whole periods from the third"
fails = true
figures = ["timer_nw"]
shows = "rise5.*failed"
stimulus = """
vdd vdd 0 {vdd}
iload vdd 0 320n
vclk clk 0 pulse(0 {vdd} 5u 5n 5n 12u 30u 4)
"""
