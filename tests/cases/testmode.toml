bench = "testmode"
stimulus = "vdd vdd 0 {vdd}"
tolerance = 0.0005

# Periods 3 and 4 run from the third rising edge of CLK to the fifth, with other halves around them.
# The frame itself is decoded by bench/testmode_counts.py and tested in tests/test_testmode_counts.py.

[[case]]
name = "phase0_longer"
about = "CLK low 15.3 us and high 15.2 us in periods 3 to 6, 16 us halves before and 14 us after"
expect = {t0_us = 15.3, t1_us = 15.2}

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [16.0, 16.0]}, 16.0, {repeat = 4, each = [15.2, 15.3]}, {repeat = 4, each = [14.0, 14.0]}]

[[case]]
name = "phase1_longer"
about = "the same periods with the halves swapped, CLK high 15.3 us"
expect = {t0_us = 15.2, t1_us = 15.3}

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [16.0, 16.0]}, 16.0, {repeat = 4, each = [15.3, 15.2]}, {repeat = 4, each = [14.0, 14.0]}]

[[case]]
name = "fifth_rise_in_time"
about = "CLK slow from the start, so the fifth rising edge comes at 194 us, just before the run pauses at 196 us"
expect = {t0_us = 23.0, t1_us = 22.0}

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [20.4, 20.4]}, 20.4, {repeat = 2, each = [22.0, 23.0]}, {repeat = 4, each = [14.0, 14.0]}]

[[case]]
name = "fifth_rise_late"
about = "CLK slower still, so the fifth rising edge comes at 198 us, after the pause and TEST"
fails = true
figures = ["t0_us", "t1_us"]
shows = "rise5.*failed"

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [21.2, 21.2]}, 21.2, {repeat = 2, each = [22.0, 23.0]}, {repeat = 4, each = [14.0, 14.0]}]

[[case]]
name = "four_rises"
about = "CLK stops low after its fourth rising edge, so rise5 is never found"
fails = true
figures = ["t0_us", "t1_us"]
shows = "rise5.*failed"

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 2, each = [16.0, 16.0]}, 16.0, 15.2, 15.3, 15.2, 900.0]

[[case]]
name = "no_edges"
about = "CLK never leaves 0 V"
fails = true
figures = ["t0_us", "t1_us"]
shows = "rise3.*failed"
stimulus = "vclk clk 0 0"
