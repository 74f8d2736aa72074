bench = "startup"
stimulus = "vdd vdd 0 {vdd}"
tolerance = 0.001

[[case]]
name = "fourth_short"
about = "EN at 20 us, three slow cycles of 36 us, the fourth 5% short of the final 30 us, the thirteenth 32 us"
expect = {cycle4_error_pct = 5.0, period4_us = 28.5, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 14.25, 14.25, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "fourth_long"
about = "as fourth_short with the fourth cycle 5% long"
expect = {cycle4_error_pct = 5.0, period4_us = 31.5, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 15.75, 15.75, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "uneven_halves"
about = "the fourth cycle 27 us (phase 0 of 12 us) against 30 us, a cycle being phase 0 then phase 1"
expect = {cycle4_error_pct = 10.0, period4_us = 27.0, period12_us = 30.0}

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 12.0, 15.0, {repeat = 8, each = [15.0, 15.0]}, {repeat = 2, each = [16.0, 16.0]}]

[[case]]
name = "eleven_cycles"
about = "CLK stops low after eleven cycles, so there is no twelfth period"
fails = true
figures = ["cycle4_error_pct", "period12_us"]
shows = "fall12.*failed"

[[case.wave]]
node = "clk"
delay_us = 20.0
segments_us = [{repeat = 3, each = [18.0, 18.0]}, 14.25, 14.25, {repeat = 7, each = [15.0, 15.0]}, 100.0]
