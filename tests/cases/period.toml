bench = "period"
stimulus = "vdd vdd 0 {vdd}"
tolerance = "0.01%"

[[case]]
name = "short_high"
about = "periods 4 to 6 of 30 us with CLK high 12 us, slower cycles before and after"
expect = {period_us = 30.0, freq_khz = 33.33333, t1_us = 12.0, t0_us = 18.0, duty_pct = 40.0}

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 3, each = [20.0, 20.0]}, {repeat = 3, each = [18.0, 12.0]}, {repeat = 4, each = [25.0, 25.0]}]

[[case]]
name = "long_high"
about = "the same periods with the halves swapped, CLK high 18 us"
expect = {period_us = 30.0, freq_khz = 33.33333, t1_us = 18.0, t0_us = 12.0, duty_pct = 60.0}

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 3, each = [20.0, 20.0]}, {repeat = 3, each = [12.0, 18.0]}, {repeat = 4, each = [25.0, 25.0]}]

[[case]]
name = "five_rises"
about = "CLK stops low after its fifth rising edge, so rise6 is never found"
fails = true
figures = ["period_us", "freq_khz", "t0_us", "duty_pct"]
shows = "rise6.*failed"

[[case.wave]]
node = "clk"
delay_us = 2.0
segments_us = [{repeat = 3, each = [20.0, 20.0]}, {repeat = 2, each = [18.0, 12.0]}, 100.0]

[[case]]
name = "no_edges"
about = "CLK never leaves 0 V"
fails = true
figures = ["period_us", "freq_khz", "t0_us", "t1_us", "duty_pct"]
shows = "rise4.*failed"
stimulus = "vclk clk 0 0"
