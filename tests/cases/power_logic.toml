bench = "power_logic"
tolerance = "0.05%"

[[case]]
name = "leakage"
about = "40 nA from 2 us to 4 us, with 1 uA while reset is applied before 1.5 us"
expect = {logic_nw = 48.0}
stimulus = """
vdd_logic vdd_logic 0 {vdd}
ileak vdd_logic 0 40n
istart vdd_logic 0 pwl(0 1u 1.5u 1u 1.505u 0)
"""

[[case]]
name = "high_supply"
about = "a steady 40 nA at 1.32 V"
expect = {logic_nw = 52.8}
stimulus = """
.param vdd=1.32
vdd_logic vdd_logic 0 {vdd}
ileak vdd_logic 0 40n
"""

[[case]]
name = "rising_leakage"
about = "leakage ramping from 20 nA at 2 us to 60 nA at 4 us averages 40 nA"
expect = {logic_nw = 48.0}
stimulus = """
vdd_logic vdd_logic 0 {vdd}
ileak vdd_logic 0 pwl(0 20n 2u 20n 4u 60n)
"""
