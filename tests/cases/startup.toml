bench = "startup"
tolerance = 0.001

# V1 ramps on 4 pF from the source current while CLK is low (phase 0) and is held at 0 while CLK is high,
# so at 50 nA it takes 7.2 us from 30 mV to 120 mV.
stimulus = """
vdd vdd 0 {vdd}
.model hold sw vt=0.6 vh=0.05 ron=1 roff=1e12
cramp xcore.v1 0 4p
shold xcore.v1 0 clk 0 hold
vstart xcore.xbias.start 0 pwl(0 0 21u 0 22u 0.5 25u 0 30u 0 31u 0.8)
"""

[[case]]
name = "fourth_short"
stimulus = "isource 0 xcore.v1 50n"
about = "EN at 20 us, three slow cycles of 36 us, the fourth 5% short of the final 30 us, the thirteenth 32 us"
expect = {cycle4_error_pct = 5.0, period4_us = 28.5, period12_us = 30.0, i4_error_pct = 0.0, start_peak_v = 0.8}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 14.25, 14.25, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "fourth_long"
stimulus = "isource 0 xcore.v1 50n"
about = "as fourth_short with the fourth cycle 5% long"
expect = {cycle4_error_pct = 5.0, period4_us = 31.5, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 15.75, 15.75, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "uneven_halves"
stimulus = "isource 0 xcore.v1 50n"
about = "the fourth cycle 27 us (phase 0 of 12 us) against 30 us, a cycle being phase 0 then phase 1"
expect = {cycle4_error_pct = 10.0, period4_us = 27.0, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 12.0, 15.0, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "eleven_cycles"
stimulus = "isource 0 xcore.v1 50n"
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
stimulus = "isource 0 xcore.v1 pwl(0 0 20u 0 21u 45n 200u 45n 201u 50n)"
expect = {i4_error_pct = 10.0, ramp4_us = 8.0, ramp12_us = 7.2, cycle4_error_pct = 0.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "current_high"
about = "60 nA through cycle 4 and 50 nA from 200 us, so cycle 4 carries 20% more than cycle 12"
stimulus = "isource 0 xcore.v1 pwl(0 0 20u 0 21u 60n 200u 60n 201u 50n)"
expect = {i4_error_pct = 20.0, ramp4_us = 6.0, ramp12_us = 7.2}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "no_source_current"
about = "the source never carries current"
stimulus = "isource 0 xcore.v1 0"
fails = true
figures = ["i4_error_pct"]
shows = "low4.*failed"

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "ramp_before_search"
about = "400 nA in cycle 4 takes V1 past 30 mV before the search starts, so its 30 mV crossing is the next phase's"
stimulus = "isource 0 xcore.v1 pwl(0 0 20u 0 21u 400n 200u 400n 201u 50n)"
fails = true
figures = ["i4_error_pct"]
shows = "did not ramp from 30 mV to 120 mV"

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, {repeat = 9, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]
