bench = "startup"
tolerance = 0.001

# The source current is read inside the core; here it is the current through vprobe.
vectors = {"@n.xcore.xtiming.xsources.xm1.nsg13_lv_pmos[ids]" = "i(vprobe)"}
stimulus = """
vdd vdd 0 {vdd}
vprobe probe 0 0
"""

[[case]]
name = "fourth_short"
stimulus = "isource 0 probe 50n"
about = "EN at 20 us, three slow cycles of 36 us, the fourth 5% short of the final 30 us, the thirteenth 32 us"
expect = {cycle4_error_pct = 5.0, period4_us = 28.5, period12_us = 30.0, i4_error_pct = 0.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 14.25, 14.25, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "fourth_long"
stimulus = "isource 0 probe 50n"
about = "as fourth_short with the fourth cycle 5% long"
expect = {cycle4_error_pct = 5.0, period4_us = 31.5, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 15.75, 15.75, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "uneven_halves"
stimulus = "isource 0 probe 50n"
about = "the fourth cycle 27 us (phase 0 of 12 us) against 30 us, a cycle being phase 0 then phase 1"
expect = {cycle4_error_pct = 10.0, period4_us = 27.0, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 12.0, 15.0, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "eleven_cycles"
stimulus = "isource 0 probe 50n"
about = "CLK stops low after eleven cycles, so there is no twelfth period"
fails = true
figures = ["cycle4_error_pct", "period12_us"]
shows = "fall12.*failed"

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 14.25, 14.25, {repeat = 7, each = [15.0, 15.0]}, 100.0]

# EN at 20 us, three cycles of 36 us, so cycle 4 runs from 128 us to 158 us and cycle 12 from 368 us to 398 us.
[[case]]
name = "current_low"
about = "45 nA through cycle 4 and 50 nA from 200 us, so cycle 4 carries 10% less than cycle 12"
stimulus = "isource 0 probe pwl(0 0 20u 0 21u 45n 200u 45n 201u 50n)"
expect = {i4_error_pct = 10.0, i4_na = 45.0, i12_na = 50.0, cycle4_error_pct = 0.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "current_high_ramp"
about = "the current ramps from 50 nA to 70 nA across cycle 4 and settles at 50 nA, so cycle 4 averages 20% high"
stimulus = "isource 0 probe pwl(0 0 20u 0 21u 50n 128.0025u 50n 158.0025u 70n 159u 50n)"
expect = {i4_error_pct = 20.0, i4_na = 60.0, i12_na = 50.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "no_source_current"
about = "the source never carries current"
stimulus = "isource 0 probe 0"
fails = true
figures = ["i4_error_pct"]
shows = "no source current"

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]
